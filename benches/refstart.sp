rivertune refstart bench: tail and buffer currents 100 ns after a 1 ms vcc ramp, against the operating point at full supply
* The bias cell drives the macro's own pair and buffer devices with no tank and no coil, so the
* slow ramp can take long steps. ramp=0 holds vcc at full supply for the second run.
.param ramp=1

* supply
vsupply vcc 0 pwl(0 {vdd*(1-ramp)} 1m {vdd})

* en high, low band, bank[2] low and bias code 4
ren vcc en 1k
rband 0 band 1k
rbank2 0 bank2 1k
rbias0 0 bias0 1k
rbias1 0 bias1 1k
rbias2 vcc bias2 1k

xbias vcc 0 en band bank2 bias0 bias1 bias2 tail vbuf bias
cwiretail tail 0 10f
cwirevbuf vbuf 0 10f

* pair on the tail
vtailsense vcc pairc 0
xpairp pairc basep tail 0 npn13G2 Nx=4
xpairn pairc basen tail 0 npn13G2 Nx=4
xbasep vcc basep 0 rppd w=0.5u l=7.5u
xbasen vcc basen 0 rppd w=0.5u l=7.5u

* buffers on vbuf
vbuffersense vcc bufferc 0
xbufferp vcc 0 vcc bufferc vbuf buffer
xbuffern vcc 0 vcc bufferc vbuf buffer

.control
set num_threads=1
tran 1u 1.0002m
wrdata refstart_ramp.data i(vtailsense) i(vbuffersense)
alterparam ramp=0
reset
tran 1n 200n
wrdata refstart_final.data i(vtailsense) i(vbuffersense)
.endc

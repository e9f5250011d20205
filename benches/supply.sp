rivertune supply bench: tail and buffer currents at two supplies 100 mV apart, bias cell alone at bias code 4
* The points lie inside 1.08 to 1.32 V around the corner's supply: 1.15 and 1.25 V at 1.2 V, 1.08 and
* 1.18 V at 1.08 V, 1.22 and 1.32 V at 1.32 V. The currents come from short transients with en high
* and bank[2] high, where the tail is not cut.
.param vlow={min(max(vdd - 0.05, 1.08), 1.22)}
.param step=0 band=0
.param vsup={vlow + 0.1*step}

* supply, en and codes
vsupply vcc 0 {vsup}
ren vcc en 1k
vband banddrive 0 {band*vsup}
rband banddrive band 1k
rbank2 vcc bank2 1k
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

* each buffer on vbuf, sensed on its own
vbufferpsense vcc bufferpc 0
vbuffernsense vcc buffernc 0
xbufferp vcc 0 vcc bufferpc vbuf buffer
xbuffern vcc 0 vcc buffernc vbuf buffer

.control
set num_threads=1
tran 1n 40n
wrdata supply_low_0.data i(vtailsense) i(vbufferpsense) i(vbuffernsense) v(vcc)
alterparam step=1
reset
tran 1n 40n
wrdata supply_high_0.data i(vtailsense) i(vbufferpsense) i(vbuffernsense) v(vcc)
alterparam band=1
reset
tran 1n 40n
wrdata supply_high_1.data i(vtailsense) i(vbufferpsense) i(vbuffernsense) v(vcc)
alterparam step=0
reset
tran 1n 40n
wrdata supply_low_1.data i(vtailsense) i(vbufferpsense) i(vbuffernsense) v(vcc)
.endc

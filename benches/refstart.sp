rivertune refstart bench: supply current 100 ns after a slow vcc ramp against its value from the operating point
* en is tied to vcc through 1 kohm. The second run starts from the operating point at full supply
* and gives the final current. The tank gets no start-up noise, so the core stays balanced and the
* long run can take 20 ps steps.
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.param ramp=1

vsupply vcc 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
ren vcc en 1k
rband vss_codes band 1k
rbank0 vcc bank0 1k
rbank1 vcc bank1 1k
rbank2 vss_codes bank2 1k
rbias0 vss_codes bias0 1k
rbias1 vss_codes bias1 1k
rbias2 vcc bias2 1k
vcodes vss_codes 0 0
vtunedrive tunedrive 0 0.55
rtune tunedrive vtune 10k
xdut vcc 0 en band bank0 bank1 bank2 bias0 bias1 bias2 vtune outp rivertune
rload outp 0 50

.control
tran 20p 200n 0 20p
wrdata refstart_ramp.data i(vsupply)
alterparam ramp=0
reset
tran 20p 5n 0 20p
wrdata refstart_final.data i(vsupply)
.endc

rivertune power bench: supply power at the highest bias code and the uncut bank half, both bands, from an oscillating core
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
* bank 4 keeps the whole tail, which banks 0 to 3 cut
.param band=0 bank=4 biascode=7 vt=0.55

.control
tran 0.4p 2.0005n 0 0.4p
wrdata power_low.data i(vsupply) v(xdut.tankp) v(xdut.tankn)
alterparam band=1
reset
tran 0.4p 2.0005n 0 0.4p
wrdata power_high.data i(vsupply) v(xdut.tankp) v(xdut.tankn)
.endc

rivertune osc bench: both bands at the power-up codes
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=2 biascode=4 vt=0.35
.options method=gear reltol=1e-4 maxord=2

.control
tran 0.4p 2.0005n 0 0.4p
wrdata osc_low.data v(outp) v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(vtune)
alterparam band=1
reset
tran 0.4p 2.0005n 0 0.4p
wrdata osc_high.data v(outp) v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(vtune)
.endc

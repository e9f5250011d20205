rivertune startup bench: outp amplitude from 5 ns after en to 30 ns against 30 to 31 ns, both bands
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=3 biascode=4 vt=0.55 enstart=0 ten=0.1n

.control
tran 0.4p 31.2005n 0 0.4p
wrdata startup_low.data v(outp) v(xdut.xbias.tgate) v(xdut.vbuf)
alterparam band=1
reset
tran 0.4p 31.2005n 0 0.4p
wrdata startup_high.data v(outp) v(xdut.xbias.tgate) v(xdut.vbuf)
.endc

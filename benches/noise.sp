rivertune noise bench: Leeson estimate of the low band's phase noise at the power-up codes
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=2 biascode=4 vt=0.35 drive=1
.options method=gear reltol=1e-4 maxord=2

* ngspice has no periodic noise analysis and its devices are silent in a transient, so the
* phase noise is a Leeson estimate from .noise. The transient gives f0 and the differential tank
* amplitude, and the disabled macro's AC run gives Q and Rp. .noise referred to the tank coil's
* own current source (1 A AC) gives the noise current across the tank, once with the macro
* enabled at its DC operating point and once disabled. Their power ratio is the noise factor.
* The varactor gates' own noise at 1 MHz (their rppd's, chiefly) frequency-modulates the tank
* through Kvco, which two more runs 25 mV either side of Vtune give, and adds to the estimate.
* vtune is held by the tester's 100 ohm, so that the loop filter's 10 kohm, which is the
* PLL's own noise, stays out. Left out: the tail's flicker noise upconverted by the pair, the
* cyclostationary noise of the switching pair (the DC point holds both devices at full gm,
* which overstates their white noise), and AM-to-PM conversion in the varactors.

.control
set num_threads=1
alterparam tune_ohm=100
reset

* oscillating, and either side for Kvco
tran 0.4p 2.0005n 0 0.4p
wrdata noise_tran.data v(xdut.tankp) v(xdut.tankn)
alterparam vt=0.325
reset
tran 0.4p 2.0005n 0 0.4p
wrdata noise_kvco_low.data v(xdut.tankp) v(xdut.tankn)
alterparam vt=0.375
reset
tran 0.4p 2.0005n 0 0.4p
wrdata noise_kvco_high.data v(xdut.tankp) v(xdut.tankn)
alterparam vt=0.35

* varactor gates at the offset
reset
noise v(xdut.xcore.xvaractor_gatep) i.xdut.xcoil.inoise lin 9 0.9meg 1.1meg
setplot previous
wrdata noise_gatep.data onoise_spectrum
reset
noise v(xdut.xcore.xvaractor_gaten) i.xdut.xcoil.inoise lin 9 0.9meg 1.1meg
setplot previous
wrdata noise_gaten.data onoise_spectrum

* enabled, small signal about the operating point
reset
noise v(xdut.tankp,xdut.tankn) i.xdut.xcoil.inoise lin 801 15g 55g
setplot previous
wrdata noise_on.data inoise_spectrum

* disabled, tank losses alone
alterparam enstart=0
alterparam ten=1
reset
ac lin 801 15g 55g
wrdata noise_tank.data mag(v(xdut.tankp)-v(xdut.tankn))
noise v(xdut.tankp,xdut.tankn) i.xdut.xcoil.inoise lin 801 15g 55g
setplot previous
wrdata noise_off.data inoise_spectrum
.endc

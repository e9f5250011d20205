rivertune noise bench: Leeson estimate of the low band's phase noise at the power-up codes
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=3 biascode=4 vt=0.55 drive=1
.options method=gear reltol=1e-4 maxord=2

* ngspice has no periodic noise analysis and its devices are silent in a transient, so the
* phase noise is a Leeson estimate from .noise. The transient gives f0 and the differential tank
* amplitude, and the disabled macro's AC run gives Q and Rp. .noise referred to the tank coil's
* own current source (1 A AC) gives the noise current across the tank, once with the macro
* enabled at its DC operating point and once disabled. Their power ratio is the noise factor.
* Left out: the tail's flicker noise upconverted by the pair, the cyclostationary noise of the
* switching pair (the DC point holds both devices at full gm, which overstates their white
* noise), and AM-to-PM conversion in the varactors.

.control
set num_threads=1

* oscillating
tran 0.4p 2.0005n 0 0.4p
wrdata noise_tran.data v(xdut.tankp) v(xdut.tankn)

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

rivertune tank bench: tank impedance and noise in each band with the macro disabled
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=2 vt=0.35 enstart=0 ten=1 kick=0 drive=1

* The tank coil's own current source (1 A AC across the tank) is the noise input, so
* inoise_spectrum is the noise current density across the tank and the tank's gain cancels.
.control
set num_threads=1

* low band
ac lin 801 15g 55g
wrdata tank_low.data mag(v(xdut.tankp)-v(xdut.tankn))
noise v(xdut.tankp,xdut.tankn) i.xdut.xcoil.inoise lin 801 15g 55g
setplot previous
wrdata noise_low.data inoise_spectrum

* high band
alterparam band=1
reset
ac lin 801 15g 55g
wrdata tank_high.data mag(v(xdut.tankp)-v(xdut.tankn))
noise v(xdut.tankp,xdut.tankn) i.xdut.xcoil.inoise lin 801 15g 55g
setplot previous
wrdata noise_high.data inoise_spectrum
.endc

rivertune tank bench: tank impedance and noise in each band with the macro disabled
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=3 vt=0.55 enstart=0 ten=1 kick=0 drive=1

.control
ac lin 801 15g 55g
wrdata tank_low.data mag(v(xdut.tankp)-v(xdut.tankn))
noise v(xdut.tankp,xdut.tankn) vtunedrive lin 801 15g 55g
setplot noise1
wrdata noise_low.data onoise_spectrum
alterparam band=1
reset
ac lin 801 15g 55g
wrdata tank_high.data mag(v(xdut.tankp)-v(xdut.tankn))
noise v(xdut.tankp,xdut.tankn) vtunedrive lin 801 15g 55g
setplot noise3
wrdata noise_high.data onoise_spectrum
.endc

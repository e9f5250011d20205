* cross-coupled npn13G2 core with its tuning elements
.subckt vco_core vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail

* pair
* Nx 4 puts the 3.5 to 9.1 mA tail below the peak-fT current
xpairp tankp basep tail vss npn13G2 Nx=4
xpairn tankn basen tail vss npn13G2 Nx=4

* capacitive cross-coupling
* 87 fF against the base's own 35 to 45 fF gives a divider near 0.68. With 40 fF the high band's
* lowest bank codes did not start at slow_cold on the extracted core.
xcouplep tankn basep cap_cmim w=9.8u l=9.8u
xcouplen tankp basen cap_cmim w=9.8u l=9.8u

* base bias at vcc
* 4 kohm is far above the base's reactance and drops under 20 mV of base current
xbasep vcc basep vss rppd w=0.5u l=7.5u
xbasen vcc basen vss rppd w=0.5u l=7.5u

* tuning
xbank vcc vss bank0 bank1 bank2 tankp tankn cap_bank
xvaractor vss vtune tankp tankn varactor
xband vcc vss band tapp tapn band_switch
.ends vco_core

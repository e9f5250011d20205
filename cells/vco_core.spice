* cross-coupled npn13G2 core with its tuning elements
.subckt vco_core vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail

* pair
* Nx 4 for a tail of up to about 11 mA at typical (high band, bias code 7)
xpairp tankp basep tail vss npn13G2 Nx=4
xpairn tankn basen tail vss npn13G2 Nx=4

* capacitive cross-coupling
* The pair's negative conductance stops growing with its current once the base's own capacitance
* rivals these, so 144 fF (the largest square beside the collector stacks) sets the high band's loop
* gain at slow_hot. With 87 fF and the Vbe/R tail, bank 7 had no excess conductance there even at the
* top bias code.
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

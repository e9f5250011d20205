* inversion-mode MOS varactor pair behind coupling MIMs, with vtune decoupling
.subckt varactor vss vtune tankp tankn

* coupling
* Each gate sits behind a MIM of about five times its largest capacitance, with the bottom plate on
* the gate so that the plate's own capacitance stays off the tank. The gate then follows vtune alone
* and the frequency no longer follows vcc.
xcouplep tankp gatep cap_cmim w=20u l=20u
xcouplen tankn gaten cap_cmim w=20u l=20u

* gate bias from vtune
* About 3 kohm costs about 0.12 mS across the tank and settles the gate in about 2 ns
xbiasp gatep vtune vss rppd w=0.5u l=5.5u
xbiasn gaten vtune vss rppd w=0.5u l=5.5u

* varactors
* Channel, source and drain at vss, so the C-V step sits near 0.35 V of Vtune at typical. A wider
* varactor widens the low band's span (a fast die's bottom code, cold, against a slow die's top code,
* hot) but its minimum pulls the high band's top down on a slow die at 1.32 V and 85 C, and 41.6 um a
* side leaves both about 0.6% and 1.4% of margin.
xvarp vss gatep vss vss sg13_lv_nmos w=41.6u l=0.25u ng=8 as=9.464p ad=7.904p ps=55.64u pd=44.64u
xvarn vss gaten vss vss sg13_lv_nmos w=41.6u l=0.25u ng=8 as=9.464p ad=7.904p ps=55.64u pd=44.64u

* vtune decoupling
* The gates' ripple reaches vtune through their resistors. Behind the loop filter's 10 kohm, 2.1 pF
* (one MIM beside each varactor) holds it under 10 mV peak to peak (osc bench).
xdecouplep vtune vss cap_cmim w=26.5u l=26.5u
xdecouplen vtune vss cap_cmim w=26.5u l=26.5u
.ends varactor

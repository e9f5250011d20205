* inversion-mode MOS varactor pair with vtune decoupling
.subckt varactor vss vtune tankp tankn

* varactors
* At 1.32 V and 85 C part of the C-V step falls outside Vtune 0.2 to 0.9 V, so 32 um a side is what
* keeps adjacent low-band codes overlapping there with the wcs MIMs (ff_wcs crossing)
xvarp vtune tankp vtune vss sg13_lv_nmos w=32u l=0.25u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xvarn vtune tankn vtune vss sg13_lv_nmos w=32u l=0.25u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* vtune decoupling
* The varactors pump charge into vtune at twice the tank frequency. Behind the loop filter's
* 10 kohm, 2.1 pF (one MIM beside each varactor) holds that ripple under 10 mV peak to peak (osc bench).
xdecouplep vtune vss cap_cmim w=26.5u l=26.5u
xdecouplen vtune vss cap_cmim w=26.5u l=26.5u
.ends varactor

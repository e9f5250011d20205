* inversion-mode MOS varactor pair with vtune decoupling
.subckt varactor vss vtune tankp tankn

* varactors
* 24 um a side keeps adjacent low-band codes overlapping by 1.26% at fast_hot, the worst corner (tune bench)
xvarp vtune tankp vtune vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xvarn vtune tankn vtune vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* vtune decoupling
* The varactors pump charge into vtune at twice the tank frequency. Behind the loop filter's
* 10 kohm, 2.1 pF (one MIM beside each varactor) holds that ripple under 8 mV peak to peak (osc bench).
xdecouplep vtune vss cap_cmim w=26.5u l=26.5u
xdecouplen vtune vss cap_cmim w=26.5u l=26.5u
.ends varactor

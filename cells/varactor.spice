* inversion-mode MOS varactor pair
.subckt varactor vss vtune tankp tankn

* 22 um x 0.25 um a side gives each code about 6% of range, so adjacent codes overlap by 2%
xvarp vtune tankp vtune vss sg13_lv_nmos w=22u l=0.25u ng=11 as=4.48p ad=4.48p ps=28.5u pd=28.5u
xvarn vtune tankn vtune vss sg13_lv_nmos w=22u l=0.25u ng=11 as=4.48p ad=4.48p ps=28.5u pd=28.5u
.ends varactor

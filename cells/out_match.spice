* rivertune band-switched output match
.subckt out_match vcc vss band in out

* series arm
* 8 x 8 um (about 100 fF) lifts the 50 ohm port to about 85 to 140 ohm at the collector
XCS in out cap_cmim w=8u l=8u

* low-band shunt arm
* 6 x 6 um (about 55 fF) moves the collector resonance from the high band to the low band
XCP in shunt cap_cmim w=6u l=6u
* 40 um trades on-resistance in the low band against off capacitance in the high band
XMSW shunt gate vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* band decode
XMN1 gate band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 gate band vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 level gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 level gate vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drain bias
* We hold the drain at half of level (about 0.6 V in the high band) so that the off switch
* never conducts under the collector swing, and at vss in the low band. About 31 kohm each.
XRT level shunt vss rppd w=0.5u l=60u
XRB shunt vss vss rppd w=0.5u l=60u

.ends

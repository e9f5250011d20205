* rivertune output buffer
.subckt buffer vcc vss in out vbuf

* gain stage
* Nx=2 keeps the current peaks near peak fT while the base adds about 19 fF to the tank
XQ out in emit vss npn13G2 Nx=2

* emitter current
* 84 fingers on vbuf give 2.67 mA at typical, 2.10 mA at slow_cold and 3.16 mA at fast_hot (refstart bench)
XMS emit vbuf vss vss sg13_lv_nmos w=168u l=0.3u ng=84 as=32.52p ad=31.92p ps=204.52u pd=199.92u

* emitter bypass
* 0.6 pF with the source's drain capacitance, because a larger bypass only adds tank loss
XCB emit vss cap_cmim w=20u l=20u

.ends

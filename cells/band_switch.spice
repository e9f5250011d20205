* band switch across the tank coil taps
.subckt band_switch vcc vss band tapp tapn

* gate drive
* band high pulls the gate low, so the switch is on in the high band
xinvn gate band vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvp gate band vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* switch
* 540 um gives about 2.3 ohm per side at slow_cold and 38.5 GHz. Its tap capacitance sets L2's
* self-resonance near the low band's top, so the coil's L2 must be retuned whenever this width
* changes. The extraction makes each finger its own transistor, so 15 um fingers keep the macro's
* transients short.
xswitch tapp gate tapn vcc sg13_lv_pmos w=540u l=0.13u ng=36 as=107.1p ad=102.6p ps=584.3u pd=553.7u
.ends band_switch

* band switch across the tank coil taps
.subckt band_switch vcc vss band tapp tapn

* gate drive
* band high pulls the gate low, so the switch is on in the high band
xinvn gate band vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvp gate band vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* switch
* 500 um keeps Ron under 2.5 ohm per side at slow_cold; its tap capacitance is part of L2's design
xswitch tapp gate tapn vcc sg13_lv_pmos w=500u l=0.13u ng=100 as=96.5p ad=95p ps=549u pd=538u
.ends band_switch

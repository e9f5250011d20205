* 3-bit binary MIM bank with differential NMOS switches
.subckt cap_bank vcc vss bank0 bank1 bank2 tankp tankn

* mid-rail for off switch nodes
* 0.6 V keeps an off switch off under the swing with its gate-drain voltage under 1.65 V at 1.32 V
xrmidhi vcc mid vss rppd w=0.5u l=57u
xrmidlo mid vss vss rppd w=0.5u l=57u
xcmid mid vss cap_cmim w=10u l=10u

* bit 0
xinva0 gaten0 bank0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvb0 gaten0 bank0 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvc0 gate0 gaten0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvd0 gate0 gaten0 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidn0 drive0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmidp0 drive0 gate0 mid vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasp0 platep0 drive0 vss rppd w=0.5u l=19u
xbiasn0 platen0 drive0 vss rppd w=0.5u l=19u
xcp0_0 tankp platep0 cap_cmim w=4u l=4u  $ 4.0 um square, a step that the 32 um varactors still overlap at ff_wcs
xcn0_0 tankn platen0 cap_cmim w=4u l=4u
xsw0 platep0 gate0 platen0 vss sg13_lv_nmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u  $ off node near 0.5 of the MIM, a switch Q near 10 at 38 GHz, 9 um fingers

* bit 1
xinva1 gaten1 bank1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvb1 gaten1 bank1 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvc1 gate1 gaten1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvd1 gate1 gaten1 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidn1 drive1 gate1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmidp1 drive1 gate1 mid vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasp1 platep1 drive1 vss rppd w=0.5u l=19u
xbiasn1 platen1 drive1 vss rppd w=0.5u l=19u
xcp1_0 tankp platep1 cap_cmim w=4u l=4u
xcn1_0 tankn platen1 cap_cmim w=4u l=4u
xcp1_1 tankp platep1 cap_cmim w=4u l=4u
xcn1_1 tankn platen1 cap_cmim w=4u l=4u
xsw1 platep1 gate1 platen1 vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* bit 2
xinva2 gaten2 bank2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvb2 gaten2 bank2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvc2 gate2 gaten2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvd2 gate2 gaten2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidn2 drive2 gate2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmidp2 drive2 gate2 mid vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasp2 platep2 drive2 vss rppd w=0.5u l=19u
xbiasn2 platen2 drive2 vss rppd w=0.5u l=19u
xcp2_0 tankp platep2 cap_cmim w=4u l=4u
xcn2_0 tankn platen2 cap_cmim w=4u l=4u
xcp2_1 tankp platep2 cap_cmim w=4u l=4u
xcn2_1 tankn platen2 cap_cmim w=4u l=4u
xcp2_2 tankp platep2 cap_cmim w=4u l=4u
xcn2_2 tankn platen2 cap_cmim w=4u l=4u
xcp2_3 tankp platep2 cap_cmim w=4u l=4u
xcn2_3 tankn platen2 cap_cmim w=4u l=4u
xsw2 platep2 gate2 platen2 vss sg13_lv_nmos w=72u l=0.13u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u

.ends cap_bank

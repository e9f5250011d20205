* rivertune tail, buffer and reference bias
.subckt bias vcc vss en band bank2 bias0 bias1 bias2 tail vbuf

* enable, band, bank[2] and code buffers
Xen1n en_n en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xen1p en_n en vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xen2n en_p en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xen2p en_p en_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xband1n band_n band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xband1p band_n band vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xband2n band_p band_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xband2p band_p band_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbk1n bank2_n bank2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbk1p bank2_n bank2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbk2n bank2_p bank2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbk2p bank2_p bank2_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc0an code0_n bias0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc0ap code0_n bias0 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc0bn code0_p code0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc0bp code0_p code0_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc1an code1_n bias1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc1ap code1_n bias1 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc1bn code1_p code1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc1bp code1_p code1_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc2an code2_n bias2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2ap code2_n bias2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc2bn code2_p code2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2bp code2_p code2_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PTAT reference for the tail
* The pair's gm per unit current falls as 1/T, so the tail follows absolute temperature. Xpq2 has eight
* times Xpq1's emitter, and the loop settles where Xpr drops VT ln 8 (54 mV), 38 uA a branch at typical.
* That is twice its former current. Once the kick lets go, the loop charges Xtr's gate and ptat_a on its
* own current, and at half of it the kick outweighed the loop at high supply and cold, so the tail
* overshot and came back slowly.
Xpp1 ptat_a ptat_p vcc vcc sg13_lv_pmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Xpq1 ptat_a ptat_a vss vss npn13G2 Nx=1
Xpp2 ptat_p ptat_p vcc vcc sg13_lv_pmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Xpq2 ptat_p ptat_a ptat_e vss npn13G2 Nx=8
Xpr ptat_e vss vss rppd w=2u l=11u  $ about 1.45 kohm
Xpon ptat_p en_p vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpoff ptat_a en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Vbe/R reference for the buffers
* Xrq2 takes Xrq1's collector current out of Xrp3's, so the diode at ref_o carries Vbe/R alone and Xrnk
* returns twice that to ref_p. The buffers keep Vbe/R because its fall with temperature offsets the
* rppd corners (wcs cold, bcs hot). Every node is a diode, so the loop needs no compensation.
Xrp2 ref_p ref_p vcc vcc sg13_lv_pmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xrnk ref_p ref_o vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ 1 um lifts ref_o toward Vbe, so Xrp1 and Xrp3 see similar drain voltages
Xrp1 ref_a ref_p vcc vcc sg13_lv_pmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xrq1 ref_a ref_a vss vss npn13G2 Nx=1
Xrr ref_a vss vss rppd w=0.5u l=144u  $ about 74 kohm for 10 uA
Xrp3 ref_o ref_p vcc vcc sg13_lv_pmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xrq2 ref_o ref_a vss vss npn13G2 Nx=1
Xrno ref_o ref_o vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xron ref_p en_p vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xroff ref_o en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up of the tail reference
* Xsu pulls ptat_p down while kick is high, and Xsk releases kick once the monitor branch Xpp3 carries
* current. No node of the loop will do for that, because ptat_a sits near Vbe from a fraction of a
* microampere and ptat_e holds only 54 mV. Xpka lifts ptat_a on the en edge. Without it Xpp1 charges
* that node only after the kick has gone, and the loop drops back to a low current that takes several
* nanoseconds to recover at the slow corners.
Xsu ptat_p kick vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
Xsk kick ptat_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpp3 ptat_s ptat_p vcc vcc sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpns ptat_s ptat_s vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, so ptat_s clears Xsk's threshold well before the loop's full current
Xkickup kick en_n vcc vcc sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xkickoff kick en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xkick kick en_p cap_cmim w=3.0u l=3.0u
Xpka ptat_a en_p cap_cmim w=6u l=6u

* start-up of the buffer reference
* Leakage alone starts the reference on a slow supply ramp, but only after many nanoseconds on an en
* step. Xbsu pulls ref_p down while bkick is high, and Xbsk releases it as soon as ref_o carries
* current. Xbkick lifts bkick on the en edge, so the weak pull-up does not delay the start.
Xbsu ref_p bkick vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbsk bkick ref_o vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbkickup bkick en_n vcc vcc sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbkickoff bkick en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbkick bkick en_p cap_cmim w=3.0u l=3.0u

* cleared while en is low
* Every enable must start from the state of the first. Left alone, ptat_s discharges only through Xpns,
* over microseconds, and ref_a, once below Xrq1's threshold, only through Xrr's 74 kohm. A ptat_s left high makes Xsk cut the next kick
* short, and the loop then recovers on its own current.
Xsoff ptat_s en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow, because capacitance on ptat_s delays the kick's release
Xraoff ref_a en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow, since ref_a holds only Xrq1's and Xrq2's junction charge and Xrr's

* tail reference
* The low band adds Xtdl to the diode, so the same tail sections give 0.35 of the high band's current.
Xtr tgate ptat_p vcc vcc sg13_lv_pmos w=32u l=0.3u ng=32 as=6.4p ad=6.4p ps=46.9u pd=46.9u
Xtd tgate tgate vss vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xtdl tgate sgate_l vss vss sg13_lv_nmos w=3.69u l=0.2u ng=3 as=0.701p ad=0.701p ps=4.83u pd=4.83u
Xswlown sgate_l band_n tgate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xswlowp sgate_l band_p tgate vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xswlowoff sgate_l band_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The tank's impedance falls about 1.4 times from bank 0 to bank 7, so Xtdb joins the diode at banks
* 0 to 3 and cuts the tail there, to 0.86 of the upper half's in the high band and 0.94 in the low band
* at bias code 4 at typical. The diode is switched rather than a tail section, so every section stays
* on tgate.
Xtdb tgate sgate_b vss vss sg13_lv_nmos w=0.4u l=0.2u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
Xswbankn sgate_b bank2_n tgate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xswbankp sgate_b bank2_p tgate vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xswbankoff sgate_b bank2_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtoff tgate en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer source reference
Xbr vbuf ref_p vcc vcc sg13_lv_pmos w=13u l=0.3u ng=13 as=2.62p ad=2.62p ps=19.24u pd=19.24u
Xbd vbuf vbuf vss vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xboff vbuf en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail sections
* 16 base fingers and 14, 28 and 56 for the code bits span 16 to 114 fingers, so the trim lands on about
* code 3 at typical, code 6 on a slow die that must hold 85 C, and code 1 or 2 on a fast one. At 0.3 um
* the gates held so much charge that the tail took 7 to 10 ns to settle at the slow corners, so the
* mirror runs at 0.2 um, with its diode.
Xtbase tail tgate vss vss sg13_lv_nmos w=21.33u l=0.2u ng=16 as=4.05p ad=4.05p ps=27.4u pd=27.4u
Xt0 tail sgate0 vss vss sg13_lv_nmos w=18.67u l=0.2u ng=14 as=3.55p ad=3.55p ps=24u pd=24u
Xsw0n sgate0 code0_p tgate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xsw0p sgate0 code0_n tgate vcc sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xsw0off sgate0 code0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xt1 tail sgate1 vss vss sg13_lv_nmos w=37.33u l=0.2u ng=28 as=7.09p ad=7.09p ps=48u pd=48u
Xsw1n sgate1 code1_p tgate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xsw1p sgate1 code1_n tgate vcc sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xsw1off sgate1 code1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xt2 tail sgate2 vss vss sg13_lv_nmos w=74.67u l=0.2u ng=56 as=14.2p ad=14.2p ps=96u pd=96u
Xsw2n sgate2 code2_p tgate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xsw2p sgate2 code2_n tgate vcc sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xsw2off sgate2 code2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias

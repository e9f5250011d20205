* rivertune top level with wire-load estimates
.subckt rivertune vcc vss en band bank0 bank1 bank2 bias0 bias1 bias2 vtune outp kick=0 drive=0

* core and tank coil
xcore vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail vco_core
xcoil vcc tankp tankn tapp tapn tank_coil noise={kick} drive={drive}

* bias
xbias vcc vss en band bias0 bias1 bias2 tail vbuf bias

* buffers
xbufferp vcc vss tankp loadp vbuf buffer
xbuffern vcc vss tankn loadn vbuf buffer
xloadp vcc loadp load_coil
xloadn vcc loadn load_coil

* output match and dummy termination
xmatchp vcc vss band loadp outp out_match
xmatchn vcc vss band loadn dummy out_match
* 50 ohm, heads included
xdummy dummy vss vss rppd w=4u l=0.5u

* wire loads
* Core floorplan, about 73 x 73 um: band switch 550 um2, bank 1250 um2 (28 MIM units, switches,
* mid-rail), varactors 100 um2, vtune MIM 1570 um2, pair with coupling caps 300 um2, and 40% for
* routing. Inside the core each tank node runs 90 um and each tap 30 um of 3 um Metal5
* (76 aF/um to substrate). Outside it each tank node runs 40 um to the coil and 40 um to its
* buffer's base, and each tap 50 um to the coil, on 6 um TopMetal2 (82 aF/um). Per-micron
* figures are area plus both fringes from the kit's Magic extraction rules.
* The cwirecore loads go when the drawn core is extracted, and the cwireroute loads stay.
cwirecoretankp tankp vss 7f
cwirecoretankn tankn vss 7f
cwireroutetankp tankp vss 6.5f
cwireroutetankn tankn vss 6.5f
cwirecoretapp tapp vss 2.3f
cwirecoretapn tapn vss 2.3f
cwireroutetapp tapp vss 4.1f
cwireroutetapn tapn vss 4.1f
* tail and vbuf about 100 um
cwiretail tail vss 10f
cwirevbuf vbuf vss 10f
cwireloadp loadp vss 4f
cwireloadn loadn vss 4f
cwireoutp outp vss 8f
cwiredummy dummy vss 8f
.ends rivertune

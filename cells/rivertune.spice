* rivertune top level with wire-load estimates
.subckt rivertune vcc vss en band bank0 bank1 bank2 bias0 bias1 bias2 vtune outp kick=0 drive=0 ring=0

* core and tank coil
xcore vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail vco_core
xcoil vcc tankp tankn tapp tapn tank_coil noise={kick} drive={drive} ring={ring}

* bias
xbias vcc vss en band bank2 bias0 bias1 bias2 tail vbuf bias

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
* The core's own wiring comes from its extraction, so only the route from its pins remains here:
* 40 um from each tank pin to the coil and 40 um to its buffer's base, and 50 um from each tap to
* the coil, on 6 um TopMetal2 (82 aF/um, area and both fringes from the kit's extraction rules).
cwireroutetankp tankp vss 6.5f
cwireroutetankn tankn vss 6.5f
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

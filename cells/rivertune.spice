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
* tank nets run about 40 um to the coil and the buffers, tail and vbuf about 100 um
cwiretankp tankp vss 4f
cwiretankn tankn vss 4f
cwiretapp tapp vss 3f
cwiretapn tapn vss 3f
cwiretail tail vss 10f
cwirevbuf vbuf vss 10f
cwireloadp loadp vss 4f
cwireloadn loadn vss 4f
cwireoutp outp vss 8f
cwiredummy dummy vss 8f
.ends rivertune

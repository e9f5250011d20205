* The cells of bench osc
* vco_core, extracted by Magic
* bias
.subckt bias vcc vss en band bias0 bias1 bias2 tail vbuf
.ends bias

* The cells of bench osc
* vco_core, extracted by Magic
.subckt vco_core vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail
X0 tankn xbank_platen2 cap_cmim l=4u w=4u
.ends vco_core
* bias
.subckt bias vcc vss en band bias0 bias1 bias2 tail vbuf
.ends bias

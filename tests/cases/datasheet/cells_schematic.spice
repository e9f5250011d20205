* The cells of bench osc
* cross-coupled npn13G2 core with its tuning elements
.subckt vco_core vcc vss band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail
.ends vco_core

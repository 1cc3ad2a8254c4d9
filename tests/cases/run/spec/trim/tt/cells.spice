* The cells of bench trim
* osc_core, extracted by Magic
.subckt osc_core VDD VSS
.ends

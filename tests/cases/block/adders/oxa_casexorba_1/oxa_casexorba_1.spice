* ----------------------------------------------------------------------
* oxa_casexorba_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_casexorba_1 B A X VDD VSS
.ends

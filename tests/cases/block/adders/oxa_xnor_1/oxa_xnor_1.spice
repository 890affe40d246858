* ----------------------------------------------------------------------
* oxa_xnor_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_xnor_1 A B X VDD VSS
.ends

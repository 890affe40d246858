* ----------------------------------------------------------------------
* oxa_xorgarbled_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_xorgarbled_1 A B X VDD VSS
.ends

* ----------------------------------------------------------------------
* oxa_and2_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_and2_1 A B X VDD VSS
.ends

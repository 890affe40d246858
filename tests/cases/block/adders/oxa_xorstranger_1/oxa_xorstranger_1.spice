* ----------------------------------------------------------------------
* oxa_xorstranger_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_xorstranger_1 A B X VDD VSS
.ends

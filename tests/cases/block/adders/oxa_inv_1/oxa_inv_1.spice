* ----------------------------------------------------------------------
* oxa_inv_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_inv_1 A Y VDD VSS
.ends

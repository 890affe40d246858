* ----------------------------------------------------------------------
* oxa_half_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_half_1 A B S CO VDD VSS
.ends

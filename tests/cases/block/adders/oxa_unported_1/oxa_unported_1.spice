* ----------------------------------------------------------------------
* oxa_unported_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_unported_1 A B CI S VDD VSS
.ends

* ----------------------------------------------------------------------
* oxa_stranger_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_stranger_1 A B CI S CO VDD VSS
.ends

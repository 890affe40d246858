* ----------------------------------------------------------------------
* oxa_badsettings_1.spice  case of the block netlist generator
* ----------------------------------------------------------------------

.subckt oxa_badsettings_1 A B CI S CO VDD VSS
.ends

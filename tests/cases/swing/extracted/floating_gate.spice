* ----------------------------------------------------------------------
* floating_gate.spice  pass device onto an inverter gate, open when A = 0
* ----------------------------------------------------------------------

.subckt floating_gate A B Y VDD VSS
* N = B while A = 1, open otherwise
X0 N A B VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X1 Y N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends floating_gate

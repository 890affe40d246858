* ----------------------------------------------------------------------
* gate_doubly_weak.spice  two drops at the gate of the restoring inverter
* ----------------------------------------------------------------------

.subckt gate_doubly_weak A B Y VDD VSS
* AN = !A
X0 AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N = A ? weak 1 : 0
X2 VDD A N VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N AN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = B, through an NMOS and a PMOS both gated by N
X4 M N B VSS sg13_lv_nmos w=0.55u l=0.13u
X5 M N B VDD sg13_lv_pmos w=0.74u l=0.13u
* restoring inverter
X6 Y M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X7 Y M VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends gate_doubly_weak

* ----------------------------------------------------------------------
* parallel_more_first.spice  two parallel pull-ups, the two-drop path first
* ----------------------------------------------------------------------

.subckt parallel_more_first A Y VDD VSS
* AN = !A
X0 AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N = A ? weak 1 : 0
X2 VDD A N VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N AN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = A, pulled up by an NMOS gated by N (2 drops) and one gated by A (1 drop)
X5 VDD N M VSS sg13_lv_nmos w=0.55u l=0.13u
X4 VDD A M VSS sg13_lv_nmos w=0.55u l=0.13u
X6 M AN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X7 Y M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X8 Y M VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends parallel_more_first

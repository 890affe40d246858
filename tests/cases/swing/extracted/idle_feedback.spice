* ----------------------------------------------------------------------
* idle_feedback.spice  inverter with a feedback that no value turns on
* ----------------------------------------------------------------------

.subckt idle_feedback A Y VDD VSS
* N = !A, NB = !N, Y = !N
X0 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 N A VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 NB N VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 NB N VSS VSS sg13_lv_nmos w=1u l=0.13u
X9 Y N VDD VDD sg13_lv_pmos w=1u l=0.13u
X10 Y N VSS VSS sg13_lv_nmos w=1u l=0.13u
* G = !(N & NB), a 1 whenever N is determined
X4 G N VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 G NB VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 G N M VSS sg13_lv_nmos w=1u l=0.13u
X7 M NB VSS VSS sg13_lv_nmos w=1u l=0.13u
* feedback, pulls N up while G = 0
X8 N G VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends idle_feedback

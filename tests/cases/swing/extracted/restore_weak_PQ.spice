* ----------------------------------------------------------------------
* restore_weak_PQ.spice  restore_weak_QP with the names P and Q swapped
* ----------------------------------------------------------------------

.subckt restore_weak_PQ A Y VDD VSS
* P = !A, Q = !P, R = !Q, Y = !Q
X0 P A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 P A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Q P VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Q P VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 Y Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 Y Q VSS VSS sg13_lv_nmos w=1u l=0.13u
X7 R Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X8 R Q VSS VSS sg13_lv_nmos w=1u l=0.13u
* restorer, pulls P up through an NMOS while R = 1
X4 P R VDD VSS sg13_lv_nmos w=0.3u l=0.13u
.ends restore_weak_PQ

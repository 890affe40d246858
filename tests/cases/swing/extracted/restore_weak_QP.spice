* ----------------------------------------------------------------------
* restore_weak_QP.spice  inverter with a restorer of 1 drop, driven net Q
* ----------------------------------------------------------------------

.subckt restore_weak_QP A Y VDD VSS
* Q = !A, P = !Q, R = !P, Y = !P
X0 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Q A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 P Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 P Q VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 Y P VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 Y P VSS VSS sg13_lv_nmos w=1u l=0.13u
X7 R P VDD VDD sg13_lv_pmos w=1u l=0.13u
X8 R P VSS VSS sg13_lv_nmos w=1u l=0.13u
* restorer, pulls Q up through an NMOS while R = 1
X4 Q R VDD VSS sg13_lv_nmos w=0.3u l=0.13u
.ends restore_weak_QP

* ----------------------------------------------------------------------
* restore_QP.spice  inverter with a level restorer, driven net Q
* ----------------------------------------------------------------------

.subckt restore_QP A Y VDD VSS
* Q = !A, P = !Q, Y = !P
X0 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Q A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 P Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 P Q VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 Y P VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 Y P VSS VSS sg13_lv_nmos w=1u l=0.13u
* restorer, pulls Q up while P = 0
X4 Q P VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends restore_QP

* ----------------------------------------------------------------------
* fa13b.spice  13A with module 2's inputs swapped (13B)
* ----------------------------------------------------------------------

.subckt fa13b A B CI S_N CO_N VDD VSS
* SER XNOR, MID = A xnor B
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 MID B N1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID A B VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 MID B A VSS sg13_lv_nmos w=0.74u l=0.13u
* INV XNOR with IN1 = MID and IN2 = CI, whose inner inverter takes CI
XP3 MID_N CI VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN3 MID_N CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XN4 SUM MID CI VSS sg13_lv_nmos w=0.74u l=0.13u
XP4 SUM MID MID_N VDD sg13_lv_pmos w=1.12u l=0.13u
* carry mux on the inner inverter's output
XN5 CARRY MID_N CI VSS sg13_lv_nmos w=0.74u l=0.13u
XP5 CARRY MID_N A VDD sg13_lv_pmos w=1.12u l=0.13u
* restoring inverters
XP6 S_N SUM VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN6 S_N SUM VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP7 CO_N CARRY VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN7 CO_N CARRY VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends fa13b

* ----------------------------------------------------------------------
* fa13a.spice  13A adder as oxa_fa13a_1's schematic
* ----------------------------------------------------------------------

.subckt fa13a A B CI S_N CO_N VDD VSS
* SER XNOR, MID = A xnor B
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 MID B N1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID A B VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 MID B A VSS sg13_lv_nmos w=0.74u l=0.13u
* INV XNOR, SUM = CI xnor MID, whose inner inverter gives MID_N
XP3 MID_N MID VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN3 MID_N MID VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XN4 SUM CI MID VSS sg13_lv_nmos w=0.74u l=0.13u
XP4 SUM CI MID_N VDD sg13_lv_pmos w=1.12u l=0.13u
* carry mux on MID_N, CARRY = MID_N ? CI : A
XN5 CARRY MID_N CI VSS sg13_lv_nmos w=0.74u l=0.13u
XP5 CARRY MID_N A VDD sg13_lv_pmos w=1.12u l=0.13u
* restoring inverters
XP6 S_N SUM VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN6 S_N SUM VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP7 CO_N CARRY VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN7 CO_N CARRY VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends fa13a

* ----------------------------------------------------------------------
* fa18a.spice  18A adder as oxa_fa18a_1's schematic
* ----------------------------------------------------------------------

.subckt fa18a A B CI S_N CO_N VDD VSS
* first SER XNOR, MID = A xnor B
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 MID B N1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID A B VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 MID B A VSS sg13_lv_nmos w=0.74u l=0.13u
* second SER XNOR, SUM = MID xnor CI
XP4 N2 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP5 SUM MID N2 VDD sg13_lv_pmos w=1.12u l=0.13u
XN4 SUM CI MID VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 SUM MID CI VSS sg13_lv_nmos w=0.74u l=0.13u
* MID inverter
XP3 MID_N MID VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN3 MID_N MID VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* carry mux on MID_N, CARRY = MID_N ? CI : A
XN6 CARRY MID_N CI VSS sg13_lv_nmos w=0.74u l=0.13u
XP6 CARRY MID_N A VDD sg13_lv_pmos w=1.12u l=0.13u
* restoring inverters
XP7 S_N SUM VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN7 S_N SUM VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XP8 CO_N CARRY VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN8 CO_N CARRY VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends fa18a

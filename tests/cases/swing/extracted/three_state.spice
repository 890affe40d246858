* ----------------------------------------------------------------------
* three_state.spice  inverter with an enable, its output open while EN = 0
* ----------------------------------------------------------------------

.subckt three_state A EN Y VDD VSS
* ENN = !EN
X0 ENN EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 ENN EN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* Y = !A while EN = 1
X2 P1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X3 Y ENN P1 VDD sg13_lv_pmos w=0.74u l=0.13u
X4 N1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X5 Y EN N1 VSS sg13_lv_nmos w=0.55u l=0.13u
.ends three_state

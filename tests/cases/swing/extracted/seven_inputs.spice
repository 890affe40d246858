* ----------------------------------------------------------------------
* seven_inputs.spice  NAND7, one input more than the rule takes
* ----------------------------------------------------------------------

.subckt seven_inputs A B C D E F G Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y C VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X3 Y D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X4 Y E VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y F VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X6 Y G VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X7 Y A N1 VSS sg13_lv_nmos w=0.55u l=0.13u
X8 N1 B N2 VSS sg13_lv_nmos w=0.55u l=0.13u
X9 N2 C N3 VSS sg13_lv_nmos w=0.55u l=0.13u
X10 N3 D N4 VSS sg13_lv_nmos w=0.55u l=0.13u
X11 N4 E N5 VSS sg13_lv_nmos w=0.55u l=0.13u
X12 N5 F N6 VSS sg13_lv_nmos w=0.55u l=0.13u
X13 N6 G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends seven_inputs

* ----------------------------------------------------------------------
* six_inputs.spice  NAND6, six inputs and 64 vectors
* ----------------------------------------------------------------------

.subckt six_inputs A B C D E F Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y C VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X3 Y D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X4 Y E VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y F VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X6 Y A N1 VSS sg13_lv_nmos w=0.55u l=0.13u
X7 N1 B N2 VSS sg13_lv_nmos w=0.55u l=0.13u
X8 N2 C N3 VSS sg13_lv_nmos w=0.55u l=0.13u
X9 N3 D N4 VSS sg13_lv_nmos w=0.55u l=0.13u
X10 N4 E N5 VSS sg13_lv_nmos w=0.55u l=0.13u
X11 N5 F VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends six_inputs

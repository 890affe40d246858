* ----------------------------------------------------------------------
* write_differential_QP.spice  latch written on both sides, Q from D
* ----------------------------------------------------------------------

.subckt write_differential_QP D WE Y VDD VSS
* DN = !D
X0 DN D VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 DN D VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q = D and P = DN while WE = 1
X2 Q WE D VSS sg13_lv_nmos w=1u l=0.13u
X3 P WE DN VSS sg13_lv_nmos w=1u l=0.13u
* P = !Q, and Q = !P
X4 P Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 P Q VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 Q P VDD VDD sg13_lv_pmos w=1u l=0.13u
X7 Q P VSS VSS sg13_lv_nmos w=1u l=0.13u
* Y = !P
X8 Y P VDD VDD sg13_lv_pmos w=1u l=0.13u
X9 Y P VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends write_differential_QP

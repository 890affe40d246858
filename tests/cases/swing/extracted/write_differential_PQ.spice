* ----------------------------------------------------------------------
* write_differential_PQ.spice  latch written on both sides, P from D
* ----------------------------------------------------------------------

.subckt write_differential_PQ D WE Y VDD VSS
* DN = !D
X0 DN D VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 DN D VSS VSS sg13_lv_nmos w=1u l=0.13u
* P = D and Q = DN while WE = 1
X2 P WE D VSS sg13_lv_nmos w=1u l=0.13u
X3 Q WE DN VSS sg13_lv_nmos w=1u l=0.13u
* Q = !P, and P = !Q
X4 Q P VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 Q P VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 P Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X7 P Q VSS VSS sg13_lv_nmos w=1u l=0.13u
* Y = !Q
X8 Y Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X9 Y Q VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends write_differential_PQ

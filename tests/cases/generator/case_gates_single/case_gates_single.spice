* ----------------------------------------------------------------------
* case_gates_single.spice  four devices on four gate nets, generator test case
* ----------------------------------------------------------------------

.subckt case_gates_single A B C D Y VDD VSS
XN1  Y  A  N1   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2  N1 B  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1  Y  C  P1   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2  P1 D  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends case_gates_single

* ----------------------------------------------------------------------
* case_inv_single.spice  single-height inverter, generator test case
* ----------------------------------------------------------------------

.subckt case_inv_single A Y VDD VSS
XP1  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1  Y  A  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends case_inv_single

* ----------------------------------------------------------------------
* case_step_a.spice  NAND2 of unequal widths, wide device first
* ----------------------------------------------------------------------

.subckt case_step_a A B Y VDD VSS
XPA  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XPB  Y  B  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA  Y  A  N1   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XNB  N1 B  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends case_step_a

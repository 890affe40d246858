* ----------------------------------------------------------------------
* case_part.spice  NAND3 at the widest and least widths, upper half
* ----------------------------------------------------------------------

.subckt case_part A B C Y VDD VSS
XPA  Y   A  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XPB  Y   B  VDD  VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XPC  Y   C  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNA  Y   A  N1   VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XNB  N1  B  N2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNC  N2  C  VSS  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
.ends case_part

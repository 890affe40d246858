* ----------------------------------------------------------------------
* case_latch.spice  two cross-coupled inverters, generator test case
* ----------------------------------------------------------------------

.subckt case_latch Q QN VDD VSS
XP1  Q   QN  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1  Q   QN  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2  QN  Q   VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2  QN  Q   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends case_latch

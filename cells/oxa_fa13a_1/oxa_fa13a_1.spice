* ----------------------------------------------------------------------
* oxa_fa13a_1.spice  13A full adder with INV XNOR Sum, double height
* ----------------------------------------------------------------------

.subckt oxa_fa13a_1 A B CI S_N CO_N VDD VSS

* SER XNOR, MID = A xnor B
XP1  N1    A     VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2  MID   B     N1   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1  MID   A     B    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2  MID   B     A    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1

* INV XNOR, SUM = CI xnor MID
* Its inner inverter on MID also gives MID_N to the carry mux.
XP3  MID_N MID   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN3  MID_N MID   VSS  VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XN4  SUM   CI    MID  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4  SUM   CI    MID_N VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry mux on MID_N, CARRY = MID_N ? CI : A
XN5  CARRY MID_N CI   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5  CARRY MID_N A    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1

* restoring inverters
XP6  S_N   SUM   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN6  S_N   SUM   VSS  VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XP7  CO_N  CARRY VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN7  CO_N  CARRY VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

.ends oxa_fa13a_1

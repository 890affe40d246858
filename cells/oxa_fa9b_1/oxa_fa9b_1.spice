* ----------------------------------------------------------------------
* oxa_fa9b_1.spice  9B full adder with G-XNOR Sum, double height
* ----------------------------------------------------------------------

.subckt oxa_fa9b_1 A B CI S_N CO_N VDD VSS

* SER XNOR, MID = A xnor B
XP1  N1    A     VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2  MID   B     N1   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1  MID   A     B    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2  MID   B     A    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1

* MID inverter
XP3  MID_N MID   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN3  MID_N MID   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

* G-XNOR, SUM = CI xnor MID
* The inner inverter on MID returns its NMOS source to CI, not to VSS.
XP4  D     MID   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN4  D     MID   CI   VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XN5  SUM   CI    MID  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5  SUM   CI    D    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry mux on MID_N, CARRY = MID_N ? CI : A
XN6  CARRY MID_N CI   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6  CARRY MID_N A    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1

* restoring inverters
XP7  S_N   SUM   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN7  S_N   SUM   VSS  VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XP8  CO_N  CARRY VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN8  CO_N  CARRY VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

.ends oxa_fa9b_1

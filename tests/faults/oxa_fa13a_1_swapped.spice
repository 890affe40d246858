* ----------------------------------------------------------------------
* oxa_fa13a_1_swapped.spice  deliberate test bug: 13A, module 2 inputs swapped
* ----------------------------------------------------------------------
* This is a deliberate test bug. Module 2 takes IN1 = MID and IN2 = CI, the
* swap that turns 13A into 13B. Its inner inverter takes CI, so the carry mux
* is gated by CI_N and the cell gives CO = A & CI. The fault's build runs the
* generator on this netlist while the schematic of the cell stays as it is.

.subckt oxa_fa13a_1 A B CI S_N CO_N VDD VSS

* SER XNOR, MID = A xnor B
XP1  N1    A     VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2  MID   B     N1   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1  MID   A     B    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2  MID   B     A    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1

* INV XNOR with IN1 = MID and IN2 = CI; the inner inverter on CI feeds the carry mux
XP3  MID_N CI    VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN3  MID_N CI    VSS  VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XN4  SUM   MID   CI   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4  SUM   MID   MID_N VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry mux on the inner inverter's output
XN5  CARRY MID_N CI   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5  CARRY MID_N A    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1

* restoring inverters
XP6  S_N   SUM   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN6  S_N   SUM   VSS  VSS  sg13_lv_nmos w=0.55u l=0.13u ng=1
XP7  CO_N  CARRY VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN7  CO_N  CARRY VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

.ends oxa_fa13a_1

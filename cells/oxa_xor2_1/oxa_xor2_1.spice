* ----------------------------------------------------------------------
* oxa_xor2_1.spice  XOR2 with INV XNOR and restoring inverter, single height
* ----------------------------------------------------------------------

.subckt oxa_xor2_1 A B X VDD VSS

* INV XNOR, XN = A xnor B
* Its inner inverter on B gives D.
XP1  D     B     VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XN1  D     B     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2  XN    A     B    VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XP2  XN    A     D    VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1

* restoring inverter
XP3  X     XN    VDD  VDD  sg13_lv_pmos w=0.77u l=0.13u ng=1
XN3  X     XN    VSS  VSS  sg13_lv_nmos w=0.46u l=0.13u ng=1

.ends oxa_xor2_1

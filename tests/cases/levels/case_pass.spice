* ----------------------------------------------------------------------
* case_pass.spice  AND of a pass device, with a weak 1 on N
* ----------------------------------------------------------------------

.subckt case_pass A B X VDD VSS

* B inverter
XP1  BN   B    VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN1  BN   B    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

* N = A & B, a weak 1 through the NMOS gated by B
XN2  N    B    A    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3  N    BN   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

* restoring inverter, X = !(A & B)
XP4  X    N    VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ng=1
XN4  X    N    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1

.ends case_pass

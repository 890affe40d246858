* ----------------------------------------------------------------------
* oxa_fa28_1.spice  28-transistor mirror full adder, double height
* ----------------------------------------------------------------------

.subckt oxa_fa28_1 A B CI S CO VDD VSS

* carry stage, CO_N = !maj(A, B, CI)
XP1  N1    A     VDD  VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2  N1    B     VDD  VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP3  CO_N  CI    N1   VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP4  N2    A     VDD  VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP5  CO_N  B     N2   VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XN1  N3    A     VSS  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN2  N3    B     VSS  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN3  CO_N  CI    N3   VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN4  N4    A     VSS  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN5  CO_N  B     N4   VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1

* sum stage, S_N = !(A.B.CI + (A+B+CI).CO_N)
XP6  N5    A     VDD  VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XP7  N5    B     VDD  VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XP8  N5    CI    VDD  VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XP9  S_N   CO_N  N5   VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XP10 N6    A     VDD  VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP11 N7    B     N6   VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XP12 S_N   CI    N7   VDD  sg13_lv_pmos w=1.24u l=0.13u ng=1
XN6  N8    A     VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN7  N8    B     VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN8  N8    CI    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN9  S_N   CO_N  N8   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XN10 N9    A     VSS  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN11 N10   B     N9   VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1
XN12 S_N   CI    N10  VSS  sg13_lv_nmos w=0.96u l=0.13u ng=1

* output inverters
XP13 S     S_N   VDD  VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XN13 S     S_N   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14 CO    CO_N  VDD  VDD  sg13_lv_pmos w=0.96u l=0.13u ng=1
XN14 CO    CO_N  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends oxa_fa28_1

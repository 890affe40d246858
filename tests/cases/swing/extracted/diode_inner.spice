* ----------------------------------------------------------------------
* diode_inner.spice  diode-connected NMOS one inverter before the output pin
* ----------------------------------------------------------------------

.subckt diode_inner A Y VDD VSS
* N1 = !A
X0 N1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 N1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N2 = weak 1 through the diode from N1 while A = 0, pulled to 0 while A = 1
X2 N1 N1 N2 VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N2 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X4 Y N2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y N2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends diode_inner

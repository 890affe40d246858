* ----------------------------------------------------------------------
* two_drivers.spice  NMOS mux with a third device that also passes B at S = 1
* ----------------------------------------------------------------------

.subckt two_drivers A B S Y VDD VSS
* SN = !S
X0 SN S VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 SN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N = S ? A : B, and B again while S = 1
X2 N S A VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N SN B VSS sg13_lv_nmos w=0.55u l=0.13u
X6 N S B VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X4 Y N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends two_drivers

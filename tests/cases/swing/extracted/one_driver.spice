* ----------------------------------------------------------------------
* one_driver.spice  NMOS mux whose node has one driver in every vector
* ----------------------------------------------------------------------

.subckt one_driver A B S Y VDD VSS
* SN = !S
X0 SN S VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 SN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N = S ? A : B
X2 N S A VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N SN B VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X4 Y N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends one_driver

* ----------------------------------------------------------------------
* nmos_mux.spice  NMOS-only mux straight onto the output pin
* ----------------------------------------------------------------------

.subckt nmos_mux A B S Y VDD VSS
* SN = !S
X0 SN S VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 SN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* Y = S ? A : B
X2 Y S A VSS sg13_lv_nmos w=0.55u l=0.13u
X4 Y SN B VSS sg13_lv_nmos w=0.55u l=0.13u
.ends nmos_mux

* ----------------------------------------------------------------------
* no_crowbar.spice  the crowbar case with N pulled down by A
* ----------------------------------------------------------------------

.subckt no_crowbar A B Y VDD VSS
* Y = !A
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
* N = !A, joined to Y while B = 0
X2 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 N A VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 Y B N VDD sg13_lv_pmos w=1u l=0.13u
.ends no_crowbar

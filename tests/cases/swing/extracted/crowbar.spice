* ----------------------------------------------------------------------
* crowbar.spice  series node pulled to both supplies at once
* ----------------------------------------------------------------------

.subckt crowbar A B Y VDD VSS
* Y = !A
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
* N pulled up while A = 0 and down while B = 1, and joined to Y while B = 0
X2 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 N B VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 Y B N VDD sg13_lv_pmos w=1u l=0.13u
.ends crowbar

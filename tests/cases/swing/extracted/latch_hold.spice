* ----------------------------------------------------------------------
* latch_hold.spice  transmission-gate latch, feedback through two inverters
* ----------------------------------------------------------------------

.subckt latch_hold D EN QN VDD VSS
* ENN = !EN
X0 ENN EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 ENN EN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = D while EN = 1
X2 M EN D VSS sg13_lv_nmos w=0.55u l=0.13u
X3 M ENN D VDD sg13_lv_pmos w=0.74u l=0.13u
* QN = !M, F = !QN
X4 QN M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 QN M VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X6 F QN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X7 F QN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = F while EN = 0
X8 M ENN F VSS sg13_lv_nmos w=0.55u l=0.13u
X9 M EN F VDD sg13_lv_pmos w=0.74u l=0.13u
.ends latch_hold

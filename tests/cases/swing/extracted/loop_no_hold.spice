* ----------------------------------------------------------------------
* loop_no_hold.spice  latch whose feedback has one inverter, so it holds nothing
* ----------------------------------------------------------------------

.subckt loop_no_hold D EN QN VDD VSS
* ENN = !EN
X0 ENN EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 ENN EN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = D while EN = 1
X2 M EN D VSS sg13_lv_nmos w=0.55u l=0.13u
X3 M ENN D VDD sg13_lv_pmos w=0.74u l=0.13u
* QN = !M
X4 QN M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 QN M VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* M = QN while EN = 0
X8 M ENN QN VSS sg13_lv_nmos w=0.55u l=0.13u
X9 M EN QN VDD sg13_lv_pmos w=0.74u l=0.13u
.ends loop_no_hold

* ----------------------------------------------------------------------
* write_nmos_weak_keeper.spice  NMOS write, keeper of 1 drop
* ----------------------------------------------------------------------

.subckt write_nmos_weak_keeper D WE QN VDD VSS
* Q = D while WE = 1, a 1 with 1 drop
X2 Q WE D VSS sg13_lv_nmos w=0.55u l=0.13u
* QN = !Q, F = !QN
X4 QN Q VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 QN Q VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X6 F QN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X7 F QN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* keeper, Q = F through an NMOS from VDD and a PMOS from VSS
X8 Q F VDD VSS sg13_lv_nmos w=0.3u l=0.13u
X9 Q F VSS VDD sg13_lv_pmos w=0.3u l=0.13u
.ends write_nmos_weak_keeper

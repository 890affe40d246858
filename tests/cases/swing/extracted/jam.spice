* ----------------------------------------------------------------------
* jam.spice  latch written through one NMOS against full inverters
* ----------------------------------------------------------------------

.subckt jam D WE QN VDD VSS
* Q = D while WE = 1
X0 Q WE D VSS sg13_lv_nmos w=0.3u l=0.13u
* QN = !Q, and Q = !QN
X1 QN Q VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 QN Q VSS VSS sg13_lv_nmos w=2u l=0.13u
X3 Q QN VDD VDD sg13_lv_pmos w=2u l=0.13u
X4 Q QN VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends jam

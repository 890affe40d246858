* ----------------------------------------------------------------------
* six_latches.spice  6 latches that no input reaches, and an inverter
* ----------------------------------------------------------------------

.subckt six_latches A Y VDD VSS
* Q1 = !QB1, QB1 = !Q1
X1A Q1 QB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
X1B Q1 QB1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X1C QB1 Q1 VDD VDD sg13_lv_pmos w=1u l=0.13u
X1D QB1 Q1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q2 = !QB2, QB2 = !Q2
X2A Q2 QB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
X2B Q2 QB2 VSS VSS sg13_lv_nmos w=1u l=0.13u
X2C QB2 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u
X2D QB2 Q2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q3 = !QB3, QB3 = !Q3
X3A Q3 QB3 VDD VDD sg13_lv_pmos w=1u l=0.13u
X3B Q3 QB3 VSS VSS sg13_lv_nmos w=1u l=0.13u
X3C QB3 Q3 VDD VDD sg13_lv_pmos w=1u l=0.13u
X3D QB3 Q3 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q4 = !QB4, QB4 = !Q4
X4A Q4 QB4 VDD VDD sg13_lv_pmos w=1u l=0.13u
X4B Q4 QB4 VSS VSS sg13_lv_nmos w=1u l=0.13u
X4C QB4 Q4 VDD VDD sg13_lv_pmos w=1u l=0.13u
X4D QB4 Q4 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q5 = !QB5, QB5 = !Q5
X5A Q5 QB5 VDD VDD sg13_lv_pmos w=1u l=0.13u
X5B Q5 QB5 VSS VSS sg13_lv_nmos w=1u l=0.13u
X5C QB5 Q5 VDD VDD sg13_lv_pmos w=1u l=0.13u
X5D QB5 Q5 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Q6 = !QB6, QB6 = !Q6
X6A Q6 QB6 VDD VDD sg13_lv_pmos w=1u l=0.13u
X6B Q6 QB6 VSS VSS sg13_lv_nmos w=1u l=0.13u
X6C QB6 Q6 VDD VDD sg13_lv_pmos w=1u l=0.13u
X6D QB6 Q6 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Y = !A
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends six_latches

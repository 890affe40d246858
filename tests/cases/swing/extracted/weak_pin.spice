* ----------------------------------------------------------------------
* weak_pin.spice  weak node on the output pin
* ----------------------------------------------------------------------

.subckt weak_pin A Y VDD VSS
* AN = !A
X0 AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* Y = A ? weak 1 : 0
X2 VDD A Y VSS sg13_lv_nmos w=0.55u l=0.13u
X3 Y AN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Cw0 A Y 1.2e-16
.ends weak_pin

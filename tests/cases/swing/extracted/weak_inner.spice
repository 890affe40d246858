* ----------------------------------------------------------------------
* weak_inner.spice  weak node one inverter before the output pin
* ----------------------------------------------------------------------

.subckt weak_inner A Y VDD VSS
* AN = !A
X0 AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* N = A ? weak 1 : 0
X2 VDD A N VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N AN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* restoring inverter
X4 Y N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X5 Y N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Cw0 A N 1.2e-16
Cw1 N Y 0.8e-16
.ends weak_inner

* ----------------------------------------------------------------------
* stack_node.spice  NAND2 whose series node floats in some vectors
* ----------------------------------------------------------------------

.subckt stack_node A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y A N VSS sg13_lv_nmos w=0.55u l=0.13u
X3 N B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Cw0 N Y 0.5e-16
.ends stack_node

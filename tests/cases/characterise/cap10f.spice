* ----------------------------------------------------------------------
* cap10f.spice  a 10 fF capacitor as a cell, for the capacitance method
* ----------------------------------------------------------------------

.subckt cap10f A Y VDD VSS
C1  A  VSS  10f
R1  Y  VSS  1k
.ends cap10f

* ----------------------------------------------------------------------
* cap10f_1meg.spice  10 fF beside 1 MOhm as a cell, a static pin current
* ----------------------------------------------------------------------

.subckt cap10f_1meg A Y VDD VSS
C1  A  VSS  10f
R2  A  VSS  1meg
R1  Y  VSS  1k
.ends cap10f_1meg

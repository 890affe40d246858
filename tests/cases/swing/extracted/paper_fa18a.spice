* ----------------------------------------------------------------------
* paper_fa18a.spice  SERF adder as in the ten-transistor adder paper
* ----------------------------------------------------------------------

.subckt paper_fa18a A B CI SUM COUT VDD VSS
* first SER XNOR, MID = A xnor B
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 MID B N1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID A B VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 MID B A VSS sg13_lv_nmos w=0.74u l=0.13u
* second SER XNOR, SUM = MID xnor CI
XP3 N2 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 SUM MID N2 VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 SUM CI MID VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 SUM MID CI VSS sg13_lv_nmos w=0.74u l=0.13u
* carry mux on MID, COUT = MID ? A : CI
XN5 COUT MID A VSS sg13_lv_nmos w=0.74u l=0.13u
XP5 COUT MID CI VDD sg13_lv_pmos w=1.12u l=0.13u
.ends paper_fa18a

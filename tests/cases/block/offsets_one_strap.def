VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN offsets_one_strap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 15120 ) ;
ROW DH_0 DoubleHeightSite 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW DH_1 DoubleHeightSite 0 7560 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
  - u_offset000 oxa_fa18a_1 + PLACED ( 0 0 ) N ;
  - u_offset001 oxa_fa18a_1 + PLACED ( 4800 0 ) N ;
  - u_offset002 oxa_fa18a_1 + PLACED ( 9600 0 ) N ;
  - u_offset003 oxa_fa18a_1 + PLACED ( 14400 0 ) FN ;
  - u_offset004 oxa_fa18a_1 + PLACED ( 19200 0 ) FN ;
  - u_offset005 oxa_fa18a_1 + PLACED ( 24000 0 ) FN ;
  - u_wide_offset000 oxa_case_dh + PLACED ( 0 7560 ) N ;
  - u_wide_offset001 oxa_case_dh + PLACED ( 7680 7560 ) N ;
  - u_wide_offset002 oxa_case_dh + PLACED ( 15360 7560 ) N ;
  - u_wide_offset003 oxa_case_dh + PLACED ( 23040 7560 ) FN ;
  - u_wide_offset004 oxa_case_dh + PLACED ( 30720 7560 ) FN ;
  - u_wide_offset005 oxa_case_dh + PLACED ( 38400 7560 ) FN ;
END COMPONENTS
SPECIALNETS 1 ;
  - VDD ( * VDD ) + USE POWER
    + ROUTED TopMetal1 400 + SHAPE STRIPE ( 720 0 ) ( 720 15120 ) ;
END SPECIALNETS
END DESIGN

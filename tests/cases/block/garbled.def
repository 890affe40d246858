VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_correct ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 22680 ) ;
ROW ROW_0 CoreSite 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 0 15120 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 0 18900 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
  - u_bit0 oxa_fa18a_1 + PLACED ( 0 0 ) N ;
  - u_bit1 oxa_fa18a_1 + PLACED ( 48

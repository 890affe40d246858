VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_two_shifted ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 22680 ) ;
ROW ROW_0 CoreSite 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 0 15120 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 0 18900 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
  - u_bit0 oxa_fa18a_1 + PLACED ( 0 0 ) N ;
  - u_bit1 oxa_fa18a_1 + PLACED ( 4800 0 ) FS ;
  - u_bit2 oxa_fa18a_1 + PLACED ( 7200 7560 ) FN ;
  - u_bit3 oxa_fa18a_1 + PLACED ( 14400 11340 ) S ;
  - u_inv0 sg13g2_inv_1 + PLACED ( 14400 3780 ) FS ;
  - u_wide oxa_case_dh + PLACED ( 0 15120 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
  - VSS ( * VSS ) + USE GROUND
    + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 19200 0 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 9600 7560 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 9600 7560 ) ( 19200 7560 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 15120 ) ( 19200 15120 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 22680 ) ( 19200 22680 ) ;
  - VDD ( * VDD ) + USE POWER
    + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 19200 3780 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 11340 ) ( 19200 11340 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 18900 ) ( 19200 18900 ) ;
END SPECIALNETS
END DESIGN

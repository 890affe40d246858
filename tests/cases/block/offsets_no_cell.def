VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN offsets_no_cell ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 15120 ) ;
ROW DH_0 DoubleHeightSite 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW DH_1 DoubleHeightSite 0 7560 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 0 ;
END COMPONENTS
SPECIALNETS 1 ;
  - VDD ( * VDD ) + USE POWER
    + ROUTED TopMetal1 400 + SHAPE STRIPE ( 720 0 ) ( 720 15120 )
      NEW TopMetal1 400 + SHAPE STRIPE ( 2160 0 ) ( 2160 15120 )
      NEW TopMetal1 400 + SHAPE STRIPE ( 3600 0 ) ( 3600 15120 )
      NEW TopMetal1 400 + SHAPE STRIPE ( 5040 0 ) ( 5040 15120 ) ;
END SPECIALNETS
END DESIGN

# ----------------------------------------------------------------------------
# site.lef
# Double-height core site for the adder library
# ----------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleHeightSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleHeightSite

END LIBRARY

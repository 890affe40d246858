# ----------------------------------------------------------------------
# blocked.lef  a cell whose only pin lies under an obstruction of Metal2
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_blocked
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_blocked 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.645 0.625 1.855 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 1.2 1.34 2.3 ;
  END
END case_blocked

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pd_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pd_inv_1 0 0 ;
  SIZE 1.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE plumb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 3.07 0.34 3.79 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 3.07 0.82 3.79 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 5.74 0.385 6.335 ;
        RECT 0.125 6.335 1.19 6.41 ;
        RECT 0 6.41 1.44 7.03 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 0.385 0.31 ;
        RECT 0.385 -0.31 1.19 0.385 ;
        RECT 1.19 -0.31 1.44 0.31 ;
        RECT 0.125 0.31 0.385 1.12 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 1.435 0.87 5.415 ;
      RECT 0.15 3.185 0.36 3.62 ;
      RECT 0.135 3.285 0.15 3.575 ;
      RECT 0.615 3.285 0.66 3.575 ;
  END
END pd_inv_1

END LIBRARY

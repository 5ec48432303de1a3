VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pd_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN pd_fill_1 0 0 ;
  SIZE 0.48 BY 6.72 ;
  SYMMETRY X Y ;
  SITE plumb_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.41 0.48 7.03 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 0.48 0.31 ;
    END
  END VSS
END pd_fill_1

END LIBRARY

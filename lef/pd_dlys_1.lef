VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pd_dlys_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pd_dlys_1 0 0 ;
  SIZE 16.32 BY 6.72 ;
  SYMMETRY X Y ;
  SITE plumb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 4.985 4.66 5.705 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.16 1.16 16.16 1.36 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 3 2.74 3.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.21 1.17 4.37 6.335 ;
        RECT 10.92 1.17 11.08 6.335 ;
        RECT 11.78 3.71 11.94 6.335 ;
        RECT 2.05 3.785 2.21 6.335 ;
        RECT 3.07 3.785 3.23 6.335 ;
        RECT 12.92 3.79 13.08 6.335 ;
        RECT 13.94 3.79 14.1 6.335 ;
        RECT 14.45 3.79 14.61 6.335 ;
        RECT 15.47 3.79 15.63 6.335 ;
        RECT 0.52 3.81 0.68 6.335 ;
        RECT 1.54 3.81 1.7 6.335 ;
        RECT 0.21 6.335 16.11 6.41 ;
        RECT 0 6.41 16.32 7.03 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 16.32 0.31 ;
        RECT 0.21 0.31 16.11 0.385 ;
        RECT 0.52 0.385 0.68 2.87 ;
        RECT 1.54 0.385 1.7 2.87 ;
        RECT 2.05 0.385 2.21 2.99 ;
        RECT 3.07 0.385 3.23 2.99 ;
        RECT 12.6 0.385 12.9 1.305 ;
        RECT 13.28 0.385 13.58 1.305 ;
        RECT 13.96 0.385 14.26 1.305 ;
        RECT 12.605 1.305 12.895 1.385 ;
        RECT 13.285 1.305 13.575 1.385 ;
        RECT 13.965 1.305 14.255 1.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.625 1.21 10.665 1.37 ;
      RECT 12.605 1.965 12.895 2.285 ;
      RECT 13.285 1.965 13.575 2.285 ;
      RECT 13.965 1.965 14.255 2.285 ;
      RECT 2.56 2.39 2.72 3.215 ;
      RECT 1.03 2.61 1.19 3.28 ;
      RECT 5.76 2.91 5.92 3.045 ;
      RECT 6.125 2.91 9.785 3.07 ;
      RECT 9.99 2.91 10.15 5.57 ;
      RECT 11.755 3.035 11.965 3.325 ;
      RECT 12.895 3.035 13.105 3.325 ;
      RECT 14.425 3.035 14.635 3.325 ;
      RECT 5.735 3.045 5.945 3.335 ;
      RECT 11.965 3.1 12.305 3.26 ;
      RECT 13.105 3.1 13.895 3.26 ;
      RECT 14.635 3.1 15.425 3.26 ;
      RECT 0.455 3.2 0.745 3.52 ;
      RECT 1.985 3.2 2.275 3.52 ;
      RECT 2.535 3.215 2.745 3.505 ;
      RECT 6.245 3.275 6.455 3.85 ;
      RECT 7.485 3.275 7.695 3.85 ;
      RECT 8.725 3.275 8.935 3.85 ;
      RECT 1.03 3.28 1.985 3.44 ;
      RECT 5.76 3.335 5.92 5.57 ;
      RECT 1.03 3.44 1.19 4.75 ;
      RECT 2.56 3.505 2.72 4.725 ;
      RECT 6.975 3.59 7.185 4.11 ;
      RECT 8.215 3.59 8.425 4.11 ;
      RECT 9.455 3.59 9.665 4.865 ;
      RECT 12.385 3.71 12.595 4.65 ;
      RECT 13.405 3.79 13.615 5.07 ;
      RECT 14.935 3.79 15.145 5.07 ;
      RECT 6.635 4.06 6.795 4.47 ;
      RECT 7.875 4.06 8.035 4.32 ;
      RECT 9.115 4.06 9.275 4.32 ;
      RECT 6.975 4.11 7.875 4.27 ;
      RECT 8.215 4.11 9.115 4.27 ;
      RECT 8.215 4.27 8.425 4.455 ;
      RECT 6.61 4.47 6.82 4.76 ;
      RECT 6.125 5.41 9.785 5.57 ;
    LAYER Metal2 ;
      RECT 5.74 1.115 5.94 3.335 ;
      RECT 6.25 1.535 6.45 3.565 ;
      RECT 12.65 1.535 12.85 2.27 ;
      RECT 13.33 1.75 13.53 2.475 ;
      RECT 7.49 1.955 7.69 3.565 ;
      RECT 14.01 1.96 14.21 2.685 ;
      RECT 8.73 2.375 8.93 3.565 ;
      RECT 11.76 3.035 11.96 5.275 ;
      RECT 12.9 3.035 13.1 4.045 ;
      RECT 14.43 3.035 14.63 4.455 ;
      RECT 0.5 3.215 0.7 4.865 ;
      RECT 6.98 3.54 7.18 4.26 ;
      RECT 12.39 3.54 12.59 4.26 ;
      RECT 8.22 3.95 8.42 4.67 ;
      RECT 13.41 3.95 13.61 4.67 ;
      RECT 9.46 4.36 9.66 5.08 ;
      RECT 14.94 4.36 15.14 5.08 ;
      RECT 6.615 4.47 6.815 5.275 ;
    LAYER Metal3 ;
      RECT 6.205 1.58 12.895 1.78 ;
      RECT 7.445 2 13.575 2.2 ;
      RECT 8.685 2.42 14.255 2.62 ;
      RECT 6.935 3.8 13.145 4 ;
      RECT 8.175 4.21 14.675 4.41 ;
      RECT 0.455 4.62 15.185 4.82 ;
      RECT 4.415 5.03 12.005 5.23 ;
  END
END pd_dlys_1

END LIBRARY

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
        RECT 12.96 3.79 13.12 6.335 ;
        RECT 14.1 3.79 14.26 6.335 ;
        RECT 14.61 3.79 14.77 6.335 ;
        RECT 15.75 3.79 15.91 6.335 ;
        RECT 0.52 3.81 0.68 6.335 ;
        RECT 1.54 3.81 1.7 6.335 ;
        RECT 2.05 3.81 2.21 6.335 ;
        RECT 3.07 3.81 3.23 6.335 ;
        RECT 11.78 3.86 11.94 6.335 ;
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
        RECT 0.52 0.385 0.68 2.92 ;
        RECT 1.54 0.385 1.7 2.92 ;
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
      RECT 1.03 2.66 1.19 3.28 ;
      RECT 5.76 2.91 5.92 3.045 ;
      RECT 6.125 2.91 9.785 3.07 ;
      RECT 9.99 2.91 10.15 5.57 ;
      RECT 11.755 3.035 11.965 3.325 ;
      RECT 12.935 3.035 13.145 3.325 ;
      RECT 14.585 3.035 14.795 3.325 ;
      RECT 5.735 3.045 5.945 3.335 ;
      RECT 11.965 3.1 12.325 3.26 ;
      RECT 13.145 3.1 14.025 3.26 ;
      RECT 14.795 3.1 15.675 3.26 ;
      RECT 0.455 3.2 0.745 3.52 ;
      RECT 1.985 3.2 2.275 3.52 ;
      RECT 2.535 3.215 2.745 3.505 ;
      RECT 6.245 3.275 6.455 3.9 ;
      RECT 7.485 3.275 7.695 3.9 ;
      RECT 8.725 3.275 8.935 3.9 ;
      RECT 1.03 3.28 1.985 3.44 ;
      RECT 5.76 3.335 5.92 5.57 ;
      RECT 1.03 3.44 1.19 4.75 ;
      RECT 2.56 3.505 2.72 4.75 ;
      RECT 6.975 3.64 7.185 4.21 ;
      RECT 8.215 3.64 8.425 4.21 ;
      RECT 9.455 3.64 9.665 4.455 ;
      RECT 12.425 3.755 12.635 4.8 ;
      RECT 13.505 3.79 13.715 5.07 ;
      RECT 15.155 3.79 15.365 5.07 ;
      RECT 6.635 4.16 6.795 4.47 ;
      RECT 7.875 4.16 8.035 4.42 ;
      RECT 9.115 4.16 9.275 4.42 ;
      RECT 6.975 4.21 7.875 4.37 ;
      RECT 8.215 4.21 9.115 4.37 ;
      RECT 8.215 4.37 8.425 4.865 ;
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
      RECT 12.94 3.035 13.14 4.045 ;
      RECT 14.59 3.035 14.79 4.865 ;
      RECT 0.5 3.215 0.7 4.455 ;
      RECT 6.98 3.54 7.18 4.26 ;
      RECT 12.43 3.54 12.63 4.26 ;
      RECT 9.46 3.95 9.66 4.67 ;
      RECT 15.16 3.95 15.36 4.67 ;
      RECT 8.22 4.36 8.42 5.08 ;
      RECT 13.51 4.36 13.71 5.08 ;
      RECT 6.615 4.47 6.815 5.275 ;
    LAYER Metal3 ;
      RECT 6.205 1.58 12.895 1.78 ;
      RECT 7.445 2 13.575 2.2 ;
      RECT 8.685 2.42 14.255 2.62 ;
      RECT 6.935 3.8 13.185 4 ;
      RECT 0.455 4.21 15.405 4.41 ;
      RECT 8.175 4.62 14.835 4.82 ;
      RECT 4.415 5.03 12.005 5.23 ;
  END
END pd_dlys_1

END LIBRARY

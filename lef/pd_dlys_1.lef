VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pd_dlys_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pd_dlys_1 0 0 ;
  SIZE 30.72 BY 6.72 ;
  SYMMETRY X Y ;
  SITE plumb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 5.49 0.82 6.235 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.16 1.16 30.56 1.36 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 3 3.7 3.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 1.17 5.33 6.335 ;
        RECT 20.34 1.17 20.5 6.41 ;
        RECT 23.74 1.27 23.9 6.41 ;
        RECT 28.5 1.27 28.66 6.41 ;
        RECT 23.23 1.325 23.39 6.41 ;
        RECT 3.01 3.74 3.17 6.335 ;
        RECT 4.03 3.74 4.19 6.335 ;
        RECT 1.48 3.87 1.64 6.335 ;
        RECT 2.5 3.87 2.66 6.335 ;
        RECT 15.97 4.25 18.61 4.41 ;
        RECT 17.14 4.41 17.44 6.335 ;
        RECT 7.68 4.89 13.7 5.05 ;
        RECT 8.85 5.05 9.15 6.335 ;
        RECT 0.18 6.335 20.34 6.41 ;
        RECT 0 6.41 30.72 7.03 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 30.72 0.31 ;
        RECT 0.27 0.31 30.45 0.385 ;
        RECT 0.28 0.385 0.58 1.305 ;
        RECT 1.48 0.385 1.64 3.01 ;
        RECT 2.5 0.385 2.66 3.01 ;
        RECT 3.01 0.385 3.17 2.94 ;
        RECT 4.03 0.385 4.19 2.94 ;
        RECT 15.52 0.385 15.68 3.96 ;
        RECT 0.285 1.305 0.575 1.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 20.85 0.91 21.01 3.86 ;
      RECT 21.01 0.91 28.37 1.07 ;
      RECT 5.565 1.21 15.005 1.37 ;
      RECT 16.105 1.21 20.105 1.37 ;
      RECT 26.12 1.27 26.28 1.695 ;
      RECT 29.01 1.36 29.17 1.695 ;
      RECT 29.52 1.36 29.68 2.165 ;
      RECT 26.055 1.695 26.345 1.905 ;
      RECT 28.945 1.695 29.235 1.905 ;
      RECT 26.12 1.905 26.28 5.95 ;
      RECT 29.01 1.905 29.17 2.64 ;
      RECT 0.285 1.965 0.575 2.285 ;
      RECT 1.99 2.07 2.15 3.28 ;
      RECT 29.495 2.165 29.705 2.455 ;
      RECT 3.52 2.34 3.68 3.215 ;
      RECT 29.52 2.455 29.68 2.64 ;
      RECT 6.72 2.91 6.88 3.045 ;
      RECT 7.235 2.91 14.975 3.07 ;
      RECT 16.075 2.91 19.055 3.07 ;
      RECT 19.41 2.91 19.57 5.57 ;
      RECT 29.215 2.95 29.475 3.505 ;
      RECT 6.695 3.045 6.905 3.335 ;
      RECT 1.415 3.2 1.705 3.52 ;
      RECT 2.945 3.2 3.235 3.52 ;
      RECT 3.495 3.215 3.705 3.505 ;
      RECT 7.23 3.25 14.5 3.41 ;
      RECT 14.5 3.25 14.66 4.21 ;
      RECT 1.99 3.28 2.945 3.44 ;
      RECT 6.72 3.335 6.88 5.57 ;
      RECT 7.23 3.41 7.39 4.62 ;
      RECT 13.99 3.41 14.15 4.62 ;
      RECT 1.99 3.44 2.15 5.49 ;
      RECT 3.52 3.505 3.68 5.02 ;
      RECT 18.875 3.6 19.085 4.06 ;
      RECT 15.01 3.61 15.17 3.765 ;
      RECT 10.61 3.68 10.77 4.005 ;
      RECT 14.985 3.765 15.195 4.055 ;
      RECT 20.825 3.86 21.035 4.15 ;
      RECT 10.585 4.005 10.795 4.295 ;
      RECT 15.01 4.055 15.17 4.21 ;
      RECT 20.85 4.15 21.01 4.305 ;
      RECT 10.61 4.295 10.77 4.62 ;
      RECT 14.705 4.41 14.965 5.015 ;
      RECT 7.235 5.41 8.515 5.57 ;
      RECT 9.615 5.41 16.675 5.57 ;
      RECT 17.775 5.41 19.055 5.57 ;
    LAYER Metal2 ;
      RECT 6.7 1.115 6.9 3.335 ;
      RECT 0.33 1.545 0.53 2.27 ;
      RECT 26.055 1.7 29.235 1.9 ;
      RECT 10.59 1.745 10.79 4.295 ;
      RECT 29.5 1.935 29.7 2.685 ;
      RECT 1.46 2.165 1.66 3.505 ;
      RECT 14.99 2.165 15.19 4.055 ;
      RECT 29.245 3.215 29.445 6.235 ;
      RECT 18.88 3.685 19.08 5.815 ;
      RECT 20.83 3.86 21.03 5.815 ;
      RECT 14.735 4.725 14.935 6.235 ;
    LAYER Metal3 ;
      RECT 0.285 1.79 10.835 1.99 ;
      RECT 1.415 2.21 29.745 2.41 ;
      RECT 18.835 5.57 21.075 5.77 ;
      RECT 0.575 5.99 29.49 6.19 ;
  END
END pd_dlys_1

END LIBRARY

# Written by ling.generate from the drawn GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ling_mand_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ling_mand_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.19 0.71 3.45 0.97 ;
        RECT 6.25 0.71 6.51 0.97 ;
        RECT 8.29 0.71 8.55 0.76 ;
        RECT 7.6 0.76 8.55 0.92 ;
        RECT 7.6 0.92 7.76 1.18 ;
        RECT 8.29 0.92 8.55 0.97 ;
        RECT 3.28 0.97 3.44 1.18 ;
        RECT 6.3 0.97 6.46 1.18 ;
        RECT 3.28 1.18 7.76 1.34 ;
        RECT 7.6 1.34 7.76 2.02 ;
        RECT 8.495 1.99 9.265 2.21 ;
        RECT 7.6 2.02 7.99 2.18 ;
        RECT 7.83 2.18 7.99 2.39 ;
        RECT 8.85 2.21 9.01 2.39 ;
        RECT 7.78 2.39 8.04 2.44 ;
        RECT 8.8 2.39 9.06 2.44 ;
        RECT 7.78 2.44 9.06 2.6 ;
        RECT 7.78 2.6 8.04 2.65 ;
        RECT 8.8 2.6 9.06 2.65 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.55 0.645 1.57 ;
        RECT 0.335 1.57 1.105 1.79 ;
        RECT 0.385 1.79 0.645 1.81 ;
    END
  END A
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 1.55 3.705 1.57 ;
        RECT 3.215 1.57 3.985 1.79 ;
        RECT 3.445 1.79 3.705 1.81 ;
    END
  END B_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.975 1.55 5.235 1.6 ;
        RECT 4.77 1.6 5.235 1.81 ;
        RECT 4.77 1.81 4.93 1.99 ;
        RECT 4.175 1.99 4.945 2.21 ;
    END
  END C_N
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.505 1.55 6.765 1.57 ;
        RECT 6.095 1.57 6.865 1.79 ;
        RECT 6.505 1.79 6.765 1.81 ;
    END
  END D_N
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.035 1.55 8.295 1.6 ;
        RECT 8.495 1.57 9.265 1.6 ;
        RECT 8.035 1.6 9.265 1.76 ;
        RECT 8.035 1.76 8.295 1.81 ;
        RECT 8.495 1.76 9.265 1.79 ;
    END
  END E_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 0.71 ;
      RECT 1.2 0.22 1.36 0.71 ;
      RECT 3.75 0.22 3.91 0.71 ;
      RECT 6.81 0.22 6.97 0.71 ;
      RECT 0.13 0.71 0.39 0.97 ;
      RECT 0.64 0.71 0.9 0.97 ;
      RECT 1.15 0.71 1.41 0.97 ;
      RECT 3.7 0.71 3.96 0.97 ;
      RECT 6.76 0.71 7.02 0.97 ;
      RECT 0.69 0.97 0.85 1.18 ;
      RECT 0.69 1.18 2.125 1.34 ;
      RECT 1.36 1.34 1.52 2.02 ;
      RECT 1.965 1.34 2.125 1.55 ;
      RECT 1.915 1.55 2.175 1.81 ;
      RECT 1.2 2.02 1.52 2.18 ;
      RECT 1.2 2.18 1.36 2.44 ;
      RECT 0.64 2.39 0.9 2.44 ;
      RECT 1.66 2.39 1.92 2.44 ;
      RECT 2.68 2.39 2.94 2.44 ;
      RECT 3.19 2.39 3.45 2.44 ;
      RECT 4.21 2.39 4.47 2.44 ;
      RECT 4.72 2.39 4.98 2.44 ;
      RECT 5.74 2.39 6 2.44 ;
      RECT 6.25 2.39 6.51 2.44 ;
      RECT 7.27 2.39 7.53 2.44 ;
      RECT 0.64 2.44 1.36 2.6 ;
      RECT 1.66 2.44 2.94 2.6 ;
      RECT 3.19 2.44 4.47 2.6 ;
      RECT 4.72 2.44 6 2.6 ;
      RECT 6.25 2.44 7.53 2.6 ;
      RECT 0.64 2.6 0.9 2.65 ;
      RECT 1.66 2.6 1.92 2.65 ;
      RECT 2.68 2.6 2.94 2.65 ;
      RECT 3.19 2.6 3.45 2.65 ;
      RECT 4.21 2.6 4.47 2.65 ;
      RECT 4.72 2.6 4.98 2.65 ;
      RECT 5.74 2.6 6 2.65 ;
      RECT 6.25 2.6 6.51 2.65 ;
      RECT 7.27 2.6 7.53 2.65 ;
      RECT 2.73 2.65 2.89 2.86 ;
      RECT 4.26 2.65 4.42 2.86 ;
      RECT 5.79 2.65 5.95 2.86 ;
      RECT 7.32 2.65 7.48 2.86 ;
      RECT 0.13 2.81 0.39 3.07 ;
      RECT 1.15 2.81 1.41 3.07 ;
      RECT 2.17 2.81 2.43 3.07 ;
      RECT 3.7 2.81 3.96 2.86 ;
      RECT 5.23 2.81 5.49 2.86 ;
      RECT 6.76 2.81 7.02 2.86 ;
      RECT 8.29 2.81 8.55 2.86 ;
      RECT 2.73 2.86 3.96 3.02 ;
      RECT 4.26 2.86 5.49 3.02 ;
      RECT 5.79 2.86 7.02 3.02 ;
      RECT 7.32 2.86 8.55 3.02 ;
      RECT 3.7 3.02 3.96 3.07 ;
      RECT 5.23 3.02 5.49 3.07 ;
      RECT 6.76 3.02 7.02 3.07 ;
      RECT 8.29 3.02 8.55 3.07 ;
      RECT 0.18 3.07 0.34 3.56 ;
      RECT 1.2 3.07 1.36 3.56 ;
      RECT 2.22 3.07 2.38 3.56 ;
  END
END ling_mand_1
END LIBRARY

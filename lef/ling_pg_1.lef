# Written by ling.generate from the drawn GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ling_pg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ling_pg_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN G_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.13 0.9 1.18 ;
        RECT 0.4 1.18 0.9 1.39 ;
        RECT 0.4 1.39 0.56 1.99 ;
        RECT 0.335 1.99 1.105 2.21 ;
        RECT 0.69 2.21 0.85 2.39 ;
        RECT 0.64 2.39 0.9 2.65 ;
    END
  END G_N
  PIN T_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.68 0.73 2.94 0.76 ;
        RECT 2.22 0.76 2.94 0.92 ;
        RECT 2.22 0.92 2.38 1.18 ;
        RECT 2.68 0.92 2.94 0.99 ;
        RECT 1.71 1.18 2.38 1.34 ;
        RECT 1.71 1.34 1.87 1.99 ;
        RECT 1.295 1.99 2.065 2.21 ;
        RECT 1.84 2.21 2 2.39 ;
        RECT 1.84 2.39 2.43 2.6 ;
        RECT 2.17 2.6 2.43 2.65 ;
    END
  END T_N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.21 0.73 4.47 0.76 ;
        RECT 5.23 0.73 5.49 0.76 ;
        RECT 4.21 0.76 5.49 0.92 ;
        RECT 4.21 0.92 4.47 0.99 ;
        RECT 5.23 0.92 5.49 0.99 ;
        RECT 4.24 0.99 4.4 1.6 ;
        RECT 3.76 1.6 4.4 1.76 ;
        RECT 3.76 1.76 3.92 1.99 ;
        RECT 4.24 1.76 4.4 2.44 ;
        RECT 3.215 1.99 3.985 2.21 ;
        RECT 5.23 2.39 5.49 2.44 ;
        RECT 4.24 2.44 5.49 2.6 ;
        RECT 5.23 2.6 5.49 2.65 ;
    END
  END P
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.425 1.55 2.685 1.81 ;
        RECT 2.475 1.81 2.635 1.99 ;
        RECT 2.255 1.99 3.025 2.21 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.035 1.55 8.295 1.57 ;
        RECT 8.015 1.57 8.785 1.79 ;
        RECT 8.035 1.79 8.295 1.81 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.71 0.22 1.87 0.73 ;
      RECT 3.24 0.22 3.4 0.73 ;
      RECT 5.79 0.22 5.95 0.73 ;
      RECT 6.81 0.22 6.97 0.73 ;
      RECT 7.83 0.22 7.99 0.73 ;
      RECT 0.13 0.73 0.39 0.76 ;
      RECT 1.15 0.73 1.41 0.76 ;
      RECT 1.66 0.73 1.92 0.99 ;
      RECT 3.19 0.73 3.45 0.99 ;
      RECT 5.74 0.73 6 0.99 ;
      RECT 6.25 0.73 6.51 0.99 ;
      RECT 6.76 0.73 7.02 0.99 ;
      RECT 7.78 0.73 8.04 0.99 ;
      RECT 0.13 0.76 1.41 0.92 ;
      RECT 0.13 0.92 0.39 0.99 ;
      RECT 1.15 0.92 1.41 0.99 ;
      RECT 6.3 0.99 6.46 1.18 ;
      RECT 4.72 1.13 4.98 1.18 ;
      RECT 7.27 1.13 7.53 1.18 ;
      RECT 4.72 1.18 6.46 1.34 ;
      RECT 6.81 1.18 7.53 1.34 ;
      RECT 4.72 1.34 4.98 1.39 ;
      RECT 6.81 1.34 6.97 2.39 ;
      RECT 7.27 1.34 7.53 1.39 ;
      RECT 5.485 1.55 5.745 1.81 ;
      RECT 5.535 1.81 5.695 2.02 ;
      RECT 5.535 2.02 6.205 2.18 ;
      RECT 6.045 2.18 6.205 2.44 ;
      RECT 3.7 2.39 3.96 2.44 ;
      RECT 6.76 2.39 7.02 2.44 ;
      RECT 7.27 2.39 7.53 2.44 ;
      RECT 8.29 2.39 8.55 2.44 ;
      RECT 2.8 2.44 3.96 2.6 ;
      RECT 6.045 2.44 7.02 2.6 ;
      RECT 7.27 2.44 8.55 2.6 ;
      RECT 2.8 2.6 2.96 2.79 ;
      RECT 3.7 2.6 3.96 2.65 ;
      RECT 6.76 2.6 7.02 2.65 ;
      RECT 7.27 2.6 7.53 2.65 ;
      RECT 8.29 2.6 8.55 2.65 ;
      RECT 0.13 2.79 0.39 3.05 ;
      RECT 1.66 2.79 1.92 3.05 ;
      RECT 2.68 2.79 2.96 3.02 ;
      RECT 3.19 2.79 3.45 3.05 ;
      RECT 4.21 2.79 4.47 3.05 ;
      RECT 4.72 2.79 4.98 2.86 ;
      RECT 5.74 2.79 6 2.86 ;
      RECT 6.25 2.79 6.51 3.05 ;
      RECT 7.78 2.79 8.04 3.05 ;
      RECT 4.72 2.86 6 3.02 ;
      RECT 2.68 3.02 2.94 3.05 ;
      RECT 4.72 3.02 4.98 3.05 ;
      RECT 5.74 3.02 6 3.05 ;
      RECT 0.18 3.05 0.34 3.56 ;
      RECT 1.71 3.05 1.87 3.56 ;
      RECT 3.24 3.05 3.4 3.56 ;
      RECT 4.26 3.05 4.42 3.56 ;
      RECT 6.3 3.05 6.46 3.56 ;
      RECT 7.83 3.05 7.99 3.56 ;
  END
END ling_pg_1
END LIBRARY

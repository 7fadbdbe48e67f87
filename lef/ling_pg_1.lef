# Written by ling.generate from the drawn GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ling_pg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ling_pg_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN G_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 1.29 1.07 2.245 ;
    END
  END G_N
  PIN T_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.25 0.86 3.47 1.83 ;
    END
  END T_N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 0.86 5.39 1.83 ;
    END
  END P
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.17 0.59 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.81 1.17 2.03 2.245 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.9 0.22 2.06 0.99 ;
      RECT 3.79 0.22 3.95 0.99 ;
      RECT 6.865 0.22 7.025 0.99 ;
      RECT 7.885 0.22 8.045 0.99 ;
      RECT 8.905 0.22 9.065 0.99 ;
      RECT 3.28 0.73 3.44 0.86 ;
      RECT 5.2 0.73 5.36 0.78 ;
      RECT 0.13 0.78 1.6 0.94 ;
      RECT 5.15 0.78 6.43 0.86 ;
      RECT 5.15 0.86 5.17 0.94 ;
      RECT 5.39 0.86 6.43 0.94 ;
      RECT 0.88 1.16 1.04 1.29 ;
      RECT 8.395 1.16 8.555 1.67 ;
      RECT 5.66 1.21 7.585 1.37 ;
      RECT 0.59 1.62 0.595 1.88 ;
      RECT 1.595 1.67 1.81 1.83 ;
      RECT 2.41 1.67 3.25 1.83 ;
      RECT 5.39 1.67 6.38 1.83 ;
      RECT 6.56 1.67 8.555 1.83 ;
      RECT 2.41 1.83 2.57 2.34 ;
      RECT 6.22 1.83 6.38 2.13 ;
      RECT 7.885 1.83 8.045 2.34 ;
      RECT 3.23 2.13 4.51 2.29 ;
      RECT 6.17 2.13 6.43 2.29 ;
      RECT 8.345 2.13 9.625 2.29 ;
      RECT 0.88 2.245 1.04 2.34 ;
      RECT 5.66 2.485 7.075 2.645 ;
      RECT 0.13 2.84 0.39 3 ;
      RECT 1.85 2.84 2.11 3 ;
      RECT 3.74 2.84 4 3 ;
      RECT 5.15 2.84 5.41 3 ;
      RECT 7.325 2.84 7.585 3 ;
      RECT 8.855 2.84 9.115 3 ;
      RECT 0.18 3 0.34 3.56 ;
      RECT 1.9 3 2.06 3.56 ;
      RECT 3.79 3 3.95 3.56 ;
      RECT 5.2 3 5.36 3.56 ;
      RECT 7.375 3 7.535 3.56 ;
      RECT 8.905 3 9.065 3.56 ;
  END
END ling_pg_1
END LIBRARY

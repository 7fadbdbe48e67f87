# Written by ling.generate from the drawn GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ling_h_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ling_h_1 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN H_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 1.07 1.55 2.33 ;
    END
  END H_N
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.33 1.33 13.55 1.89 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.29 1.33 14.51 1.89 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.53 1.33 8.75 1.62 ;
        RECT 9.01 1.33 9.23 1.62 ;
        RECT 9.49 1.33 9.71 1.62 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.09 1.33 7.31 2.245 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.65 1.7 5.87 2.33 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.61 1.33 6.83 2.245 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.81 1.33 2.03 1.89 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.115 0.59 1.89 ;
    END
  END B3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.22 0.85 0.76 ;
      RECT 4.26 0.22 4.42 0.76 ;
      RECT 11.4 0.22 11.56 0.76 ;
      RECT 13.95 0.22 14.11 0.76 ;
      RECT 4.72 0.55 9.57 0.71 ;
      RECT 12.37 0.55 13.65 0.71 ;
      RECT 13.44 0.71 13.6 0.99 ;
      RECT 12.93 0.94 13.09 1.36 ;
      RECT 1.36 0.99 7.02 1.07 ;
      RECT 7.78 0.99 10.285 1.15 ;
      RECT 10.84 0.99 12.12 1.15 ;
      RECT 13.39 0.99 14.67 1.15 ;
      RECT 1.55 1.07 7.02 1.15 ;
      RECT 10.125 1.15 10.285 1.36 ;
      RECT 0.59 1.36 0.645 1.52 ;
      RECT 2.03 1.36 2.175 1.52 ;
      RECT 3.445 1.36 6.61 1.52 ;
      RECT 8.75 1.36 9.01 1.52 ;
      RECT 9.23 1.36 9.49 1.52 ;
      RECT 10.125 1.36 13.09 1.52 ;
      RECT 14.155 1.36 14.29 1.52 ;
      RECT 5.535 1.76 5.65 2.02 ;
      RECT 13.185 1.76 13.33 1.89 ;
      RECT 7.31 1.81 11.355 1.97 ;
      RECT 13.185 1.89 13.52 1.97 ;
      RECT 13.185 1.97 13.345 2.02 ;
      RECT 0.64 2.25 1.33 2.33 ;
      RECT 1.55 2.25 1.92 2.33 ;
      RECT 2.68 2.25 4.98 2.41 ;
      RECT 7.78 2.25 14.67 2.41 ;
      RECT 0.64 2.33 1.92 2.41 ;
      RECT 2.22 2.66 7.02 2.82 ;
      RECT 9.82 2.66 12.12 2.82 ;
      RECT 2.22 2.82 2.38 3.07 ;
      RECT 0.13 3.07 2.43 3.23 ;
      RECT 3.19 3.07 3.45 3.23 ;
      RECT 5.23 3.07 10.59 3.23 ;
      RECT 11.35 3.07 11.61 3.23 ;
      RECT 12.88 3.07 13.14 3.23 ;
      RECT 13.9 3.07 14.16 3.23 ;
      RECT 3.24 3.23 3.4 3.56 ;
      RECT 11.4 3.23 11.56 3.56 ;
      RECT 12.93 3.23 13.09 3.56 ;
      RECT 13.95 3.23 14.11 3.56 ;
  END
END ling_h_1
END LIBRARY

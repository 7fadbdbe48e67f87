# Written by ling.generate from the drawn GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ling_sumsel_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ling_sumsel_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.69 1.84 16.91 3.37 ;
    END
  END S
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.57 1.84 7.79 2.47 ;
    END
  END E
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.65 1.47 5.87 2.06 ;
    END
  END G
  PIN T_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.13 0.59 2.88 ;
    END
  END T_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.21 1.47 4.43 2.06 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.65 1.46 17.87 2.245 ;
    END
  END C_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 0.78 ;
      RECT 1.78 0.22 1.94 0.78 ;
      RECT 5.49 0.22 5.65 0.78 ;
      RECT 9.49 0.22 9.65 0.78 ;
      RECT 11.09 0.22 11.25 0.78 ;
      RECT 12.91 0.22 13.07 0.78 ;
      RECT 16.91 0.22 17.07 0.78 ;
      RECT 9.89 0.44 10.85 0.6 ;
      RECT 9.89 0.6 10.05 1.12 ;
      RECT 10.69 0.6 10.85 1.12 ;
      RECT 0.13 0.78 0.39 0.94 ;
      RECT 0.93 0.78 1.54 0.94 ;
      RECT 1.73 0.78 1.99 0.94 ;
      RECT 2.53 0.78 4.9 0.94 ;
      RECT 5.44 0.78 5.7 0.94 ;
      RECT 7.84 0.78 9.25 0.94 ;
      RECT 9.44 0.78 9.7 0.94 ;
      RECT 10.24 0.78 10.5 0.94 ;
      RECT 11.04 0.78 11.3 0.94 ;
      RECT 12.35 0.78 12.61 0.94 ;
      RECT 12.86 0.78 13.12 0.94 ;
      RECT 14.11 0.78 16.67 0.94 ;
      RECT 16.86 0.78 17.12 0.94 ;
      RECT 1.38 0.94 1.54 1.12 ;
      RECT 9.09 0.94 9.25 1.12 ;
      RECT 10.29 0.94 10.45 1.12 ;
      RECT 12.4 0.94 12.56 1.12 ;
      RECT 14.11 0.94 14.27 1.12 ;
      RECT 16.51 0.94 16.67 1.12 ;
      RECT 1.38 1.12 1.94 1.28 ;
      RECT 3.84 1.12 8.9 1.28 ;
      RECT 9.09 1.12 10.05 1.28 ;
      RECT 10.24 1.12 10.5 1.28 ;
      RECT 10.69 1.12 12.16 1.28 ;
      RECT 12.35 1.12 14.27 1.28 ;
      RECT 15.26 1.12 15.52 1.28 ;
      RECT 16.51 1.12 17.92 1.28 ;
      RECT 1.78 1.28 1.94 1.83 ;
      RECT 10.29 1.28 10.45 1.49 ;
      RECT 12 1.28 12.16 1.49 ;
      RECT 15.31 1.28 15.47 1.49 ;
      RECT 0.59 1.44 0.74 1.49 ;
      RECT 0.59 1.49 0.79 1.65 ;
      RECT 2.13 1.49 4.21 1.65 ;
      RECT 4.43 1.49 5.3 1.65 ;
      RECT 5.87 1.49 10.1 1.65 ;
      RECT 10.29 1.49 11.25 1.65 ;
      RECT 12 1.49 15.47 1.65 ;
      RECT 15.66 1.49 17.65 1.65 ;
      RECT 0.59 1.65 0.74 1.7 ;
      RECT 11.09 1.65 11.25 1.83 ;
      RECT 12.4 1.65 12.56 2.25 ;
      RECT 15.31 1.65 15.47 2.25 ;
      RECT 1.38 1.83 3.7 1.99 ;
      RECT 7.44 1.83 10.9 1.84 ;
      RECT 11.09 1.83 12.21 1.99 ;
      RECT 13.31 1.83 15.12 1.99 ;
      RECT 7.44 1.84 7.57 1.99 ;
      RECT 7.79 1.84 10.9 1.99 ;
      RECT 1.38 1.99 1.54 2.25 ;
      RECT 11.09 1.99 11.25 2.25 ;
      RECT 12 1.99 12.16 2.66 ;
      RECT 13.31 1.99 13.47 2.25 ;
      RECT 0.93 2.25 1.54 2.41 ;
      RECT 1.73 2.25 2.34 2.41 ;
      RECT 2.53 2.25 7.3 2.41 ;
      RECT 11.04 2.25 11.3 2.41 ;
      RECT 12.35 2.25 12.61 2.41 ;
      RECT 12.91 2.25 13.47 2.41 ;
      RECT 13.66 2.25 15.07 2.41 ;
      RECT 15.26 2.25 16.69 2.41 ;
      RECT 16.91 2.25 17.12 2.41 ;
      RECT 2.18 2.41 2.34 2.66 ;
      RECT 12.91 2.41 13.07 2.66 ;
      RECT 14.91 2.41 15.07 2.66 ;
      RECT 2.18 2.66 11.81 2.82 ;
      RECT 12 2.66 13.07 2.82 ;
      RECT 14.91 2.66 16.32 2.82 ;
      RECT 11.6 2.82 11.76 3.07 ;
      RECT 0.13 3.07 0.39 3.23 ;
      RECT 6.24 3.07 6.5 3.23 ;
      RECT 7.84 3.07 8.1 3.23 ;
      RECT 9.44 3.07 9.7 3.23 ;
      RECT 11.55 3.07 14.72 3.23 ;
      RECT 0.18 3.23 0.34 3.56 ;
      RECT 6.29 3.23 6.45 3.56 ;
      RECT 7.89 3.23 8.05 3.56 ;
      RECT 9.49 3.23 9.65 3.56 ;
  END
END ling_sumsel_1
END LIBRARY

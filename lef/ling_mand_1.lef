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
        RECT 9.01 1.07 9.23 2.33 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.115 0.59 1.89 ;
    END
  END A
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.73 1.33 3.95 1.89 ;
    END
  END B_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 1.33 5.39 1.89 ;
    END
  END C_N
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.61 1.33 6.83 1.89 ;
    END
  END D_N
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.05 1.33 8.27 1.89 ;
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
      RECT 0.18 0.22 0.34 0.76 ;
      RECT 1.285 0.22 1.445 0.76 ;
      RECT 3.835 0.22 3.995 0.76 ;
      RECT 6.895 0.22 7.055 0.76 ;
      RECT 0.775 0.94 0.935 1.81 ;
      RECT 9.04 0.94 9.2 0.99 ;
      RECT 2.255 0.99 9.25 1.07 ;
      RECT 2.255 1.07 9.01 1.15 ;
      RECT 9.23 1.07 9.25 1.15 ;
      RECT 0.59 1.31 0.595 1.57 ;
      RECT 0.775 1.81 1.75 1.97 ;
      RECT 3.53 1.81 3.73 1.89 ;
      RECT 5.06 1.81 5.17 1.89 ;
      RECT 6.59 1.81 6.61 1.89 ;
      RECT 6.83 1.81 6.85 1.89 ;
      RECT 8.27 1.81 8.38 1.89 ;
      RECT 3.53 1.89 3.92 1.97 ;
      RECT 5.06 1.89 5.36 1.97 ;
      RECT 6.59 1.89 6.85 1.97 ;
      RECT 8.08 1.89 8.38 1.97 ;
      RECT 0.775 1.97 0.935 2.46 ;
      RECT 1.745 2.25 4.045 2.41 ;
      RECT 4.805 2.25 7.105 2.41 ;
      RECT 7.865 2.25 9.01 2.33 ;
      RECT 9.23 2.25 9.25 2.33 ;
      RECT 7.865 2.33 9.25 2.41 ;
      RECT 9.04 2.41 9.2 2.46 ;
      RECT 3.275 2.66 5.575 2.82 ;
      RECT 6.335 2.66 8.635 2.82 ;
      RECT 0.13 3.07 0.39 3.23 ;
      RECT 1.235 3.07 1.495 3.23 ;
      RECT 2.255 3.07 2.515 3.23 ;
      RECT 0.18 3.23 0.34 3.56 ;
      RECT 1.285 3.23 1.445 3.56 ;
      RECT 2.305 3.23 2.465 3.56 ;
  END
END ling_mand_1
END LIBRARY

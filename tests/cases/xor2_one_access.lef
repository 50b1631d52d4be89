# The LEF of jimco_xor2_1 as drawn before its Y jumper moved to column 4: A has one access point on the tracks and Y none.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_xor2_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.67 0.68 1.93 ;
        RECT 0.52 1.72 2.175 1.88 ;
        RECT 1.915 1.72 2.175 1.88 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 2.11 1.24 2.27 ;
        RECT 0.98 2.11 2.685 2.27 ;
        RECT 2.425 2.11 2.685 2.27 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 0.5 1.87 1.1 ;
        RECT 1.71 1.1 1.87 1.49 ;
        RECT 2.155 1.305 2.445 1.515 ;
        RECT 1.71 1.33 2.445 1.49 ;
        RECT 2.195 2.485 2.405 2.775 ;
        RECT 2.18 2.5 2.42 2.89 ;
        RECT 2.22 2.5 2.38 2.76 ;
      LAYER Metal2 ;
        RECT 2.2 1.265 2.4 1.555 ;
        RECT 2.2 1.265 2.4 2.775 ;
        RECT 2.2 2.485 2.4 2.775 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 2.5 1.36 3.28 ;
        RECT 1.2 3.28 1.36 3.78 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.18 0 0.34 0.5 ;
        RECT 1.2 0 1.36 0.5 ;
        RECT 2.73 0 2.89 0.5 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 1.2 0.5 1.36 1.1 ;
        RECT 2.73 0.5 2.89 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.5 0.85 1.1 ;
      RECT 0.69 1.1 0.85 1.49 ;
      RECT 1.37 1.28 1.53 1.54 ;
      RECT 0.18 1.33 1.53 1.49 ;
      RECT 0.18 1.33 0.34 2.5 ;
      RECT 0.18 2.5 0.34 3.28 ;
      RECT 1.71 3.02 1.87 3.28 ;
      RECT 2.73 3.02 2.89 3.28 ;
      RECT 1.71 3.07 2.89 3.23 ;
  END
END jimco_xor2_1

END LIBRARY

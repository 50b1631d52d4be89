# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_xorxnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_xorxnor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.47 0.5 3.63 1.1 ;
        RECT 3.47 1.1 3.63 1.88 ;
        RECT 0.35 1.67 0.51 1.93 ;
        RECT 0.35 1.72 3.63 1.88 ;
        RECT 1.2 1.72 1.36 2.5 ;
        RECT 2.57 1.72 2.83 1.88 ;
        RECT 1.2 2.5 1.36 3.28 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.45 0.5 2.61 1.1 ;
        RECT 2.45 1.1 2.61 1.49 ;
        RECT 1.03 1.28 1.19 1.54 ;
        RECT 3.13 1.28 3.29 1.54 ;
        RECT 1.03 1.33 3.29 1.49 ;
        RECT 0.86 2.06 1.02 2.32 ;
        RECT 0.18 2.11 1.02 2.27 ;
        RECT 0.18 2.11 0.34 2.5 ;
        RECT 0.18 2.5 0.34 3.28 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 1.71 0.5 1.87 1.1 ;
        RECT 2.08 0.89 2.24 1.15 ;
        RECT 0.625 0.915 0.915 1.125 ;
        RECT 0.18 0.94 2.24 1.1 ;
        RECT 0.69 2.5 0.85 3.28 ;
        RECT 0.665 2.745 0.875 3.035 ;
      LAYER Metal2 ;
        RECT 0.67 0.875 0.87 1.165 ;
        RECT 0.67 0.875 0.87 3.035 ;
        RECT 0.67 2.745 0.87 3.035 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 0.5 3.12 1.1 ;
        RECT 2.935 0.655 3.145 0.945 ;
        RECT 1.54 2.06 1.7 2.32 ;
        RECT 2.895 2.085 3.185 2.295 ;
        RECT 1.54 2.11 3.185 2.27 ;
        RECT 2.45 2.11 2.61 2.5 ;
        RECT 2.45 2.5 2.61 3.28 ;
      LAYER Metal2 ;
        RECT 2.94 0.655 3.14 0.945 ;
        RECT 2.94 0.655 3.14 2.335 ;
        RECT 2.94 2.045 3.14 2.335 ;
    END
  END XN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.47 2.5 3.63 3.28 ;
        RECT 1.71 3.02 1.87 3.28 ;
        RECT 1.71 3.28 1.87 3.78 ;
        RECT 3.47 3.28 3.63 3.78 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.2 0 1.36 0.76 ;
        RECT 1.2 0.5 1.36 0.76 ;
    END
  END VSS
END jimco_xorxnor2_1

END LIBRARY

# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_xorxnor2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_xorxnor2_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.42 1.36 0.76 ;
        RECT 1.095 0.47 1.305 0.76 ;
        RECT 1.2 0.5 1.36 0.76 ;
        RECT 0.52 1.77 0.68 2.03 ;
        RECT 1.055 1.795 1.345 2.005 ;
        RECT 0.52 1.82 3.3 1.98 ;
        RECT 3.04 1.82 3.3 1.98 ;
        RECT 1.095 2.96 1.305 3.25 ;
        RECT 1.095 2.96 1.36 3.3 ;
        RECT 1.2 2.975 1.36 3.235 ;
      LAYER Metal2 ;
        RECT 1.1 0.47 1.3 0.76 ;
        RECT 1.1 0.47 1.3 3.25 ;
        RECT 1.1 1.755 1.3 2.045 ;
        RECT 1.1 2.96 1.3 3.25 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 0.18 0.5 0.34 3.235 ;
        RECT 0.18 1.43 3.78 1.59 ;
        RECT 0.98 1.43 1.24 1.59 ;
        RECT 3.52 1.43 3.78 1.59 ;
        RECT 0.18 2.975 0.34 3.235 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.45 1.87 0.76 ;
        RECT 1.575 0.47 1.785 0.76 ;
        RECT 1.71 0.5 1.87 0.76 ;
        RECT 1.575 2.96 1.785 3.25 ;
        RECT 1.575 2.96 1.87 3.27 ;
        RECT 1.71 2.975 1.87 3.235 ;
      LAYER Metal2 ;
        RECT 1.58 0.47 1.78 0.76 ;
        RECT 1.58 0.47 1.78 3.25 ;
        RECT 1.58 2.96 1.78 3.25 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 0.5 4.62 0.76 ;
        RECT 4.46 0.5 4.62 3.235 ;
        RECT 4.46 2.975 4.62 3.235 ;
    END
  END XN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.22 2.975 2.38 3.235 ;
        RECT 2.22 2.975 2.38 3.78 ;
        RECT 3.74 2.975 3.9 3.235 ;
        RECT 3.74 2.975 3.9 3.78 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 2.22 0 2.38 0.76 ;
        RECT 3.74 0 3.9 0.76 ;
        RECT 2.22 0.5 2.38 0.76 ;
        RECT 3.74 0.5 3.9 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.5 0.85 0.76 ;
      RECT 0.69 0.5 0.85 1.1 ;
      RECT 2.92 0.5 3.08 0.76 ;
      RECT 2.92 0.5 3.08 1.1 ;
      RECT 2.57 0.89 2.73 1.15 ;
      RECT 0.69 0.94 2.73 1.1 ;
      RECT 1.915 0.94 2.175 1.1 ;
      RECT 2.92 0.94 4.205 1.1 ;
      RECT 3.945 0.94 4.205 1.1 ;
      RECT 0.69 2.21 4.205 2.37 ;
      RECT 0.69 2.21 0.85 3.235 ;
      RECT 2.52 2.21 2.78 2.37 ;
      RECT 3.945 2.21 4.205 2.37 ;
      RECT 1.915 2.55 2.175 2.71 ;
      RECT 1.915 2.55 3.08 2.71 ;
      RECT 2.92 2.55 3.08 3.235 ;
      RECT 0.69 2.975 0.85 3.235 ;
      RECT 2.92 2.975 3.08 3.235 ;
  END
END jimco_xorxnor2_2

END LIBRARY

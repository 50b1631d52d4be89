# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_mux2_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.8 1.28 2.06 1.44 ;
        RECT 1.85 1.28 2.01 1.905 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.28 0.51 1.905 ;
        RECT 0.35 1.645 0.51 1.905 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.28 1.155 1.44 ;
        RECT 0.895 1.28 1.36 1.44 ;
        RECT 1.2 1.28 1.36 2.27 ;
        RECT 1.2 2.11 1.58 2.27 ;
        RECT 1.32 2.11 1.58 2.27 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 1.62 1.02 2.32 ;
        RECT 0.86 2.06 1.02 2.32 ;
    END
  END SN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.53 0.5 2.69 1.1 ;
        RECT 2.53 0.5 2.69 3.28 ;
        RECT 2.53 2.5 2.69 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.5 0.34 3.28 ;
        RECT 0.18 2.5 0.34 3.78 ;
        RECT 2.02 3.02 2.18 3.28 ;
        RECT 2.02 3.02 2.18 3.78 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.18 0 0.34 1.1 ;
        RECT 2.02 0 2.18 1.1 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 2.02 0.5 2.18 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.2 0.5 1.36 1.1 ;
      RECT 1.175 0.655 1.385 0.945 ;
      RECT 2.18 2.06 2.34 2.32 ;
      RECT 2.02 2.11 2.34 2.27 ;
      RECT 2.02 2.11 2.18 2.71 ;
      RECT 1.175 2.485 1.385 2.775 ;
      RECT 1.2 2.5 1.36 2.76 ;
      RECT 1.2 2.55 2.18 2.71 ;
    LAYER Metal2 ;
      RECT 1.18 0.655 1.38 0.945 ;
      RECT 1.18 0.655 1.38 2.775 ;
      RECT 1.18 2.485 1.38 2.775 ;
  END
END jimco_mux2_1

END LIBRARY

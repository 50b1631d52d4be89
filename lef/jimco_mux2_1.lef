# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_mux2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 1.28 2.72 2.27 ;
        RECT 2.64 1.645 2.8 1.905 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.28 0.8 2.27 ;
        RECT 0.52 1.645 0.68 1.905 ;
        RECT 0.52 1.645 0.72 1.905 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.46 1.28 1.72 1.44 ;
        RECT 1.46 1.28 2.16 1.44 ;
        RECT 2.08 1.28 2.24 2.27 ;
        RECT 1.97 2.11 2.23 2.27 ;
        RECT 2.16 2.11 2.23 2.27 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 1.28 1.28 2.27 ;
        RECT 1.2 2.11 1.55 2.27 ;
        RECT 1.29 2.11 1.55 2.27 ;
    END
  END SN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.49 0.5 3.65 1.1 ;
        RECT 3.49 0.5 3.65 3.28 ;
        RECT 3.49 2.5 3.65 3.28 ;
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
        RECT 2.98 3.02 3.14 3.28 ;
        RECT 2.98 3.02 3.14 3.78 ;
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
        RECT 0.18 0 0.34 1.1 ;
        RECT 2.98 0 3.14 1.1 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 2.98 0.5 3.14 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.68 0.5 1.84 1.1 ;
      RECT 1.575 0.655 1.785 0.945 ;
      RECT 3.14 2.06 3.3 2.32 ;
      RECT 2.98 2.11 3.3 2.27 ;
      RECT 2.98 2.11 3.14 2.71 ;
      RECT 1.575 2.485 1.785 2.775 ;
      RECT 1.68 2.5 1.84 2.76 ;
      RECT 1.68 2.55 3.14 2.71 ;
    LAYER Metal2 ;
      RECT 1.58 0.655 1.78 0.945 ;
      RECT 1.58 0.655 1.78 2.775 ;
      RECT 1.58 2.485 1.78 2.775 ;
  END
END jimco_mux2_1

END LIBRARY

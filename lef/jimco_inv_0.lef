# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_inv_0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_inv_0 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.81 0.78 1.97 ;
        RECT 0.52 1.81 1.28 1.97 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 0.18 0.5 0.34 3.28 ;
        RECT 0.18 3.02 0.34 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 3.02 0.85 3.28 ;
        RECT 0.69 3.28 0.85 3.78 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.69 0 0.85 0.5 ;
        RECT 0.69 0.5 0.85 0.76 ;
    END
  END VSS
END jimco_inv_0

END LIBRARY

# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.62 0.78 1.78 ;
        RECT 0.52 1.62 1.28 1.78 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 0.18 0.5 0.34 3.14 ;
        RECT 0.18 2.2 0.34 3.14 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.2 0.85 3.14 ;
        RECT 0.69 3.14 0.85 3.78 ;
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
        RECT 0.69 0.5 0.85 1.1 ;
    END
  END VSS
END jimco_inv_1

END LIBRARY

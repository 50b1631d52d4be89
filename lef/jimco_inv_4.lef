# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_inv_4 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.05 1.62 2.31 1.78 ;
        RECT 2.05 1.62 2.72 1.78 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 1.1 ;
        RECT 0.69 0.5 0.85 3.14 ;
        RECT 1.71 0.5 1.87 1.1 ;
        RECT 1.71 0.5 1.87 3.14 ;
        RECT 0.69 1.28 1.87 1.44 ;
        RECT 0.69 2.2 0.85 3.14 ;
        RECT 1.71 2.2 1.87 3.14 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.2 0.34 3.14 ;
        RECT 1.2 2.2 1.36 3.14 ;
        RECT 2.22 2.2 2.38 3.14 ;
        RECT 0.18 3.14 0.34 3.78 ;
        RECT 1.2 3.14 1.36 3.78 ;
        RECT 2.22 3.14 2.38 3.78 ;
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
        RECT 0.18 0 0.34 0.5 ;
        RECT 1.2 0 1.36 0.5 ;
        RECT 2.22 0 2.38 0.5 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 1.2 0.5 1.36 1.1 ;
        RECT 2.22 0.5 2.38 1.1 ;
    END
  END VSS
END jimco_inv_4

END LIBRARY

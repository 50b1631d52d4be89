# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jimco_inv_2 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.62 1.29 1.78 ;
        RECT 1.03 1.62 1.76 1.78 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 1.1 ;
        RECT 0.69 0.5 0.85 3.14 ;
        RECT 0.69 2.2 0.85 3.14 ;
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
        RECT 0.18 3.14 0.34 3.78 ;
        RECT 1.2 3.14 1.36 3.78 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.18 0 0.34 0.5 ;
        RECT 1.2 0 1.36 0.5 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 1.2 0.5 1.36 1.1 ;
    END
  END VSS
END jimco_inv_2

END LIBRARY

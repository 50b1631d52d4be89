# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_tap_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_tap_slice 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  PIN feed1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.95 2.88 1.15 ;
    END
  END feed1
  PIN feed2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 2.88 1.57 ;
    END
  END feed2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 2.88 4.84 ;
      LAYER Metal4 ;
        RECT 1.76 0 2.56 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 2.88 1.06 ;
      LAYER Metal4 ;
        RECT 0.32 0 1.12 5.04 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.1 2.88 0.4 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 0.48 1.29 2.4 1.59 ;
      RECT 1.575 1.295 1.785 1.585 ;
      RECT 0.48 3.57 2.4 4.62 ;
      RECT 0.64 3.59 0.8 3.85 ;
      RECT 1.12 3.59 1.28 3.85 ;
      RECT 1.6 3.59 1.76 3.85 ;
      RECT 2.08 3.59 2.24 3.85 ;
      RECT 0.64 3.93 0.8 4.19 ;
      RECT 1.12 3.93 1.28 4.19 ;
      RECT 1.6 3.93 1.76 4.19 ;
      RECT 2.08 3.93 2.24 4.19 ;
    LAYER Metal2 ;
      RECT 0.62 0.065 0.82 0.355 ;
      RECT 0.62 0.065 0.82 0.985 ;
      RECT 1.58 0.105 1.78 0.395 ;
      RECT 1.58 0.105 1.78 1.585 ;
      RECT 0.62 0.695 0.82 0.985 ;
      RECT 1.58 1.295 1.78 1.585 ;
      RECT 2.06 4.255 2.26 4.975 ;
      RECT 2.06 4.475 2.26 4.765 ;
      RECT 2.06 4.685 2.26 4.975 ;
    LAYER Metal3 ;
      RECT 0.36 0.11 1.08 0.31 ;
      RECT 0.575 0.11 0.865 0.31 ;
      RECT 1.8 4.73 2.52 4.93 ;
      RECT 2.015 4.73 2.305 4.93 ;
  END
END jimco_tap_slice

END LIBRARY

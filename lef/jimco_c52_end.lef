# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_c52_end
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_c52_end 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  PIN cout1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0 1.3 0.5 ;
      LAYER Metal3 ;
        RECT 0 0.95 1.345 1.15 ;
    END
  END cout1
  PIN cout2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0 1.78 0.5 ;
      LAYER Metal3 ;
        RECT 0 1.37 1.825 1.57 ;
    END
  END cout2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 4.32 4.84 ;
      LAYER Metal4 ;
        RECT 3.2 0 4 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 4.32 1.06 ;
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
        RECT 0 0.1 4.32 0.4 ;
      LAYER Metal4 ;
        RECT 1.76 0 2.56 5.04 ;
    END
  END SUB
  OBS
    LAYER Metal2 ;
      RECT 1.1 0 1.3 1.195 ;
      RECT 1.58 0 1.78 1.615 ;
      RECT 0.62 0.065 0.82 0.355 ;
      RECT 0.62 0.065 0.82 0.985 ;
      RECT 2.06 0.065 2.26 0.355 ;
      RECT 2.06 0.065 2.26 0.785 ;
      RECT 2.06 0.105 2.26 0.395 ;
      RECT 0.62 0.695 0.82 0.985 ;
      RECT 1.1 0.905 1.3 1.195 ;
      RECT 1.58 1.325 1.78 1.615 ;
      RECT 3.5 4.255 3.7 4.975 ;
      RECT 3.5 4.475 3.7 4.765 ;
      RECT 3.5 4.685 3.7 4.975 ;
    LAYER Metal3 ;
      RECT 0.36 0.11 1.08 0.31 ;
      RECT 0.575 0.11 0.865 0.31 ;
      RECT 1.8 0.11 2.52 0.31 ;
      RECT 2.015 0.11 2.305 0.31 ;
      RECT 3.24 4.73 3.96 4.93 ;
      RECT 3.455 4.73 3.745 4.93 ;
  END
END jimco_c52_end

END LIBRARY

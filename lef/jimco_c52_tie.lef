# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_c52_tie
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_c52_tie 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  PIN cin1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.135 0.95 4.32 1.15 ;
    END
  END cin1
  PIN cin2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.155 1.37 4.32 1.57 ;
    END
  END cin2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 4.32 4.84 ;
      LAYER Metal4 ;
        RECT 0.32 0 1.12 5.04 ;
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
        RECT 3.2 0 4 5.04 ;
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
    LAYER Metal1 ;
      RECT 0.69 0.84 0.85 1.34 ;
      RECT 1.71 0.84 1.87 1.34 ;
      RECT 0.18 1.34 0.34 1.94 ;
      RECT 0.69 1.34 0.85 1.94 ;
      RECT 1.2 1.34 1.36 1.94 ;
      RECT 1.71 1.34 1.87 1.94 ;
      RECT 2.22 1.34 2.38 1.94 ;
      RECT 1.175 1.495 1.385 1.785 ;
      RECT 2.195 1.495 2.405 1.785 ;
      RECT 0.18 1.94 0.34 2.46 ;
      RECT 0.18 2.3 1.155 2.46 ;
      RECT 0.895 2.3 1.155 2.46 ;
      RECT 1.2 2.64 2.175 2.8 ;
      RECT 1.2 2.64 1.36 3.34 ;
      RECT 1.405 2.64 1.665 2.8 ;
      RECT 1.915 2.64 2.175 2.8 ;
      RECT 0.18 2.72 0.56 2.88 ;
      RECT 0.18 2.72 0.34 3.34 ;
      RECT 0.3 2.72 0.56 2.88 ;
      RECT 0.18 3.34 0.34 4.12 ;
      RECT 0.69 3.34 0.85 4.12 ;
      RECT 1.2 3.34 1.36 4.12 ;
      RECT 0.69 4.12 0.85 4.62 ;
    LAYER Metal2 ;
      RECT 2.06 0.065 2.26 0.355 ;
      RECT 2.06 0.065 2.26 0.785 ;
      RECT 3.5 0.065 3.7 0.355 ;
      RECT 3.5 0.065 3.7 0.985 ;
      RECT 2.06 0.105 2.26 0.395 ;
      RECT 3.5 0.695 3.7 0.985 ;
      RECT 1.18 0.905 1.38 1.195 ;
      RECT 1.18 0.905 1.38 1.785 ;
      RECT 2.2 1.325 2.4 1.615 ;
      RECT 2.2 1.325 2.4 2.045 ;
      RECT 1.18 1.495 1.38 1.785 ;
      RECT 2.2 1.495 2.4 1.785 ;
      RECT 0.62 4.255 0.82 4.975 ;
      RECT 0.62 4.475 0.82 4.765 ;
      RECT 0.62 4.685 0.82 4.975 ;
    LAYER Metal3 ;
      RECT 1.8 0.11 2.52 0.31 ;
      RECT 2.015 0.11 2.305 0.31 ;
      RECT 3.24 0.11 3.96 0.31 ;
      RECT 3.455 0.11 3.745 0.31 ;
      RECT 0.36 4.73 1.08 4.93 ;
      RECT 0.575 4.73 0.865 4.93 ;
  END
END jimco_c52_tie

END LIBRARY

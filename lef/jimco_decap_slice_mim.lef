# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_decap_slice_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_decap_slice_mim 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  PIN feed1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.95 3.84 1.15 ;
    END
  END feed1
  PIN feed2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 3.84 1.57 ;
    END
  END feed2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 3.84 4.84 ;
      LAYER Metal4 ;
        RECT 2.72 0 3.52 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 3.84 1.06 ;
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
        RECT 0 0.1 3.84 0.4 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 0.46 0.84 0.62 1.34 ;
      RECT 1.4 0.84 1.56 3.05 ;
      RECT 1.84 0.84 2 1.34 ;
      RECT 2.78 0.84 2.94 3.05 ;
      RECT 3.22 0.84 3.38 1.34 ;
      RECT 0.46 1.34 0.62 1.94 ;
      RECT 1.84 1.34 2 1.94 ;
      RECT 3.22 1.34 3.38 1.94 ;
      RECT 0.9 2.21 1.06 2.47 ;
      RECT 0.9 2.21 1.06 4.62 ;
      RECT 2.28 2.21 2.44 2.47 ;
      RECT 2.28 2.21 2.44 4.62 ;
      RECT 1.4 2.79 1.56 3.05 ;
      RECT 2.78 2.79 2.94 3.05 ;
      RECT 0.46 3.16 0.62 4.1 ;
      RECT 1.84 3.16 2 4.1 ;
      RECT 3.22 3.16 3.38 4.1 ;
      RECT 0.46 4.1 0.62 4.62 ;
      RECT 1.84 4.1 2 4.62 ;
      RECT 3.22 4.1 3.38 4.62 ;
    LAYER Metal2 ;
      RECT 0.62 0.065 0.82 0.355 ;
      RECT 0.62 0.065 0.82 0.985 ;
      RECT 0.62 0.695 0.82 0.985 ;
      RECT 3.02 4.255 3.22 4.975 ;
      RECT 3.02 4.475 3.22 4.765 ;
      RECT 3.02 4.685 3.22 4.975 ;
    LAYER Metal3 ;
      RECT 0.36 0.11 1.08 0.31 ;
      RECT 0.575 0.11 0.865 0.31 ;
      RECT 2.76 4.73 3.48 4.93 ;
      RECT 2.975 4.73 3.265 4.93 ;
    LAYER Metal5 ;
      RECT 0.12 0.12 3.72 3.04 ;
      RECT 0.575 0.32 0.865 0.52 ;
      RECT 1.6 3.28 3.52 3.9 ;
      RECT 2.975 3.285 3.265 3.895 ;
    LAYER TopMetal1 ;
      RECT 0.82 0.82 3.02 4.22 ;
  END
END jimco_decap_slice_mim

END LIBRARY

# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_fa_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_fa_slice 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 4.54 1.78 5.04 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 4.54 1.3 5.04 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.95 0.5 1.15 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0 6.1 0.5 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.54 0.95 11.04 1.15 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 11.04 4.84 ;
      LAYER Metal4 ;
        RECT 6.56 0 7.36 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 11.04 1.06 ;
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
        RECT 0 0.1 11.04 0.4 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 1.2 0.84 1.36 1.6 ;
      RECT 4.02 0.84 4.18 1.34 ;
      RECT 5.04 0.84 5.2 1.34 ;
      RECT 6.57 0.84 6.73 1.34 ;
      RECT 7.38 0.84 7.54 1.94 ;
      RECT 10.18 0.84 10.34 1.94 ;
      RECT 0.18 1.34 0.34 1.94 ;
      RECT 1.2 1.34 1.36 1.6 ;
      RECT 1.71 1.34 1.87 1.94 ;
      RECT 2.45 1.34 2.61 1.94 ;
      RECT 2.96 1.34 3.12 1.94 ;
      RECT 3.47 1.34 3.63 1.94 ;
      RECT 4.02 1.34 4.18 1.94 ;
      RECT 4.53 1.34 4.69 1.94 ;
      RECT 5.04 1.34 5.2 1.94 ;
      RECT 5.55 1.34 5.71 1.94 ;
      RECT 6.57 1.34 6.73 1.94 ;
      RECT 7.38 1.34 7.54 1.94 ;
      RECT 8.88 1.34 9.04 1.94 ;
      RECT 10.18 1.34 10.34 1.94 ;
      RECT 10.69 1.34 10.85 1.94 ;
      RECT 10.69 1.34 10.85 4.12 ;
      RECT 10.695 1.34 10.905 1.63 ;
      RECT 2.935 1.495 3.145 1.785 ;
      RECT 8.775 1.495 8.985 1.785 ;
      RECT 2.08 1.73 2.24 1.99 ;
      RECT 0.095 1.755 0.385 1.965 ;
      RECT 0.625 1.755 0.915 1.965 ;
      RECT 0.18 1.78 2.24 1.94 ;
      RECT 2.45 1.94 2.61 2.33 ;
      RECT 3.47 1.94 3.63 2.72 ;
      RECT 4.53 1.94 4.69 2.33 ;
      RECT 5.55 1.94 5.71 2.33 ;
      RECT 1.03 2.12 1.19 2.38 ;
      RECT 3.13 2.12 3.29 2.38 ;
      RECT 5.21 2.12 5.37 2.38 ;
      RECT 7.84 2.12 8 3.11 ;
      RECT 8.32 2.12 8.48 3.11 ;
      RECT 8.66 2.12 8.92 2.28 ;
      RECT 8.66 2.12 9.36 2.28 ;
      RECT 9.28 2.12 9.44 3.11 ;
      RECT 9.76 2.12 9.92 3.11 ;
      RECT 1.055 2.145 1.345 2.355 ;
      RECT 5.55 2.145 6.145 2.355 ;
      RECT 5.855 2.145 6.145 2.355 ;
      RECT 1.03 2.17 3.29 2.33 ;
      RECT 4.02 2.17 5.37 2.33 ;
      RECT 4.02 2.17 4.18 3.34 ;
      RECT 7.815 2.195 8.025 2.485 ;
      RECT 9.255 2.28 9.465 2.57 ;
      RECT 7.72 2.485 7.88 2.745 ;
      RECT 7.72 2.485 7.92 2.745 ;
      RECT 9.84 2.485 10 2.745 ;
      RECT 0.35 2.51 0.51 2.77 ;
      RECT 1.535 2.51 1.825 2.72 ;
      RECT 4.36 2.51 4.52 2.77 ;
      RECT 4.415 2.535 4.705 2.745 ;
      RECT 0.35 2.56 3.63 2.72 ;
      RECT 1.2 2.56 1.36 3.34 ;
      RECT 2.57 2.56 2.83 2.72 ;
      RECT 4.36 2.56 6.56 2.72 ;
      RECT 5.755 2.56 6.015 2.72 ;
      RECT 9.735 2.745 9.945 3.035 ;
      RECT 8.295 2.82 8.505 3.11 ;
      RECT 0.86 2.9 1.02 3.16 ;
      RECT 1.54 2.9 1.7 3.16 ;
      RECT 2.015 2.9 2.305 3.11 ;
      RECT 10.34 2.9 10.5 3.16 ;
      RECT 2.895 2.925 3.185 3.135 ;
      RECT 4.895 2.925 5.185 3.135 ;
      RECT 0.18 2.95 1.02 3.11 ;
      RECT 0.18 2.95 0.34 3.34 ;
      RECT 1.54 2.95 3.185 3.11 ;
      RECT 2.45 2.95 2.61 3.34 ;
      RECT 4.82 2.95 5.08 3.11 ;
      RECT 4.82 2.95 6.525 3.11 ;
      RECT 6.265 2.95 6.525 3.11 ;
      RECT 8.4 2.95 8.75 3.11 ;
      RECT 8.49 2.95 8.75 3.11 ;
      RECT 9.17 2.95 9.43 3.11 ;
      RECT 9.36 2.95 9.43 3.11 ;
      RECT 10.18 2.95 10.5 3.11 ;
      RECT 10.18 2.95 10.34 3.55 ;
      RECT 5.895 3.325 6.105 3.615 ;
      RECT 8.775 3.325 8.985 3.615 ;
      RECT 0.18 3.34 0.34 4.12 ;
      RECT 0.69 3.34 0.85 4.12 ;
      RECT 1.2 3.34 1.36 4.12 ;
      RECT 2.45 3.34 2.61 4.12 ;
      RECT 3.47 3.34 3.63 4.12 ;
      RECT 4.02 3.34 4.18 4.12 ;
      RECT 5.04 3.34 5.2 4.12 ;
      RECT 6.02 3.34 6.26 3.73 ;
      RECT 6.06 3.34 6.22 3.6 ;
      RECT 7.38 3.34 7.54 4.12 ;
      RECT 7.38 3.34 7.54 4.62 ;
      RECT 8.88 3.34 9.04 3.6 ;
      RECT 10.69 3.34 10.85 4.12 ;
      RECT 5.895 3.39 6.22 3.55 ;
      RECT 8.88 3.39 10.34 3.55 ;
      RECT 0.665 3.585 0.875 3.875 ;
      RECT 1.71 3.86 1.87 4.12 ;
      RECT 5.55 3.86 5.71 4.12 ;
      RECT 6.57 3.86 6.73 4.12 ;
      RECT 10.18 3.86 10.34 4.12 ;
      RECT 10.18 3.86 10.34 4.62 ;
      RECT 5.55 3.91 6.73 4.07 ;
      RECT 1.71 4.12 1.87 4.62 ;
      RECT 3.47 4.12 3.63 4.62 ;
      RECT 5.04 4.12 5.2 4.62 ;
    LAYER Metal2 ;
      RECT 5.9 0 6.1 2.395 ;
      RECT 3.5 0.065 3.7 0.355 ;
      RECT 3.5 0.065 3.7 0.985 ;
      RECT 3.5 0.695 3.7 0.985 ;
      RECT 4.94 0.905 5.14 1.195 ;
      RECT 4.94 0.905 5.14 3.175 ;
      RECT 7.82 0.905 8.02 1.195 ;
      RECT 7.82 0.905 8.02 2.485 ;
      RECT 10.7 0.905 10.9 1.195 ;
      RECT 10.7 0.905 10.9 1.63 ;
      RECT 10.7 1.34 10.9 1.63 ;
      RECT 2.94 1.495 3.14 1.785 ;
      RECT 2.94 1.495 3.14 3.175 ;
      RECT 8.78 1.495 8.98 1.785 ;
      RECT 8.78 1.495 8.98 3.615 ;
      RECT 0.14 1.715 0.34 2.005 ;
      RECT 0.14 1.715 0.34 4.555 ;
      RECT 0.67 1.715 0.87 2.005 ;
      RECT 0.67 1.715 0.87 3.875 ;
      RECT 1.1 2.105 1.3 2.395 ;
      RECT 1.1 2.105 1.3 5.04 ;
      RECT 5.9 2.105 6.1 2.395 ;
      RECT 5.9 2.105 6.1 3.615 ;
      RECT 7.82 2.195 8.02 2.485 ;
      RECT 9.26 2.28 9.46 2.57 ;
      RECT 9.26 2.28 9.46 4.555 ;
      RECT 1.58 2.47 1.78 2.76 ;
      RECT 1.58 2.47 1.78 5.04 ;
      RECT 4.46 2.495 4.66 2.785 ;
      RECT 4.46 2.495 4.66 4.555 ;
      RECT 9.74 2.745 9.94 3.035 ;
      RECT 9.74 2.745 9.94 4.135 ;
      RECT 8.3 2.82 8.5 3.11 ;
      RECT 8.3 2.82 8.5 3.715 ;
      RECT 2.06 2.86 2.26 3.15 ;
      RECT 2.06 2.86 2.26 3.715 ;
      RECT 2.94 2.885 3.14 3.175 ;
      RECT 4.94 2.885 5.14 3.175 ;
      RECT 5.9 3.325 6.1 3.615 ;
      RECT 8.78 3.325 8.98 3.615 ;
      RECT 2.06 3.425 2.26 3.715 ;
      RECT 8.3 3.425 8.5 3.715 ;
      RECT 0.67 3.585 0.87 3.875 ;
      RECT 1.58 3.845 1.78 4.135 ;
      RECT 9.74 3.845 9.94 4.135 ;
      RECT 6.86 4.255 7.06 4.975 ;
      RECT 0.14 4.265 0.34 4.555 ;
      RECT 4.46 4.265 4.66 4.555 ;
      RECT 9.26 4.265 9.46 4.555 ;
      RECT 6.86 4.475 7.06 4.765 ;
      RECT 6.86 4.685 7.06 4.975 ;
    LAYER Metal3 ;
      RECT 3.24 0.11 3.96 0.31 ;
      RECT 3.455 0.11 3.745 0.31 ;
      RECT 0 0.95 8.065 1.15 ;
      RECT 4.895 0.95 5.185 1.15 ;
      RECT 7.775 0.95 8.065 1.15 ;
      RECT 10.315 0.95 11.04 1.15 ;
      RECT 2.015 3.47 2.305 3.67 ;
      RECT 2.015 3.47 8.545 3.67 ;
      RECT 8.255 3.47 8.545 3.67 ;
      RECT 1.535 3.89 1.825 4.09 ;
      RECT 1.535 3.89 9.985 4.09 ;
      RECT 9.695 3.89 9.985 4.09 ;
      RECT 0.095 4.31 0.385 4.51 ;
      RECT 0.095 4.31 9.505 4.51 ;
      RECT 4.415 4.31 4.705 4.51 ;
      RECT 9.215 4.31 9.505 4.51 ;
      RECT 6.6 4.73 7.32 4.93 ;
      RECT 6.815 4.73 7.105 4.93 ;
  END
END jimco_fa_slice

END LIBRARY

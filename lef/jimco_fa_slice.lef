# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_fa_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_fa_slice 0 0 ;
  SIZE 13.92 BY 5.04 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 4.54 2.74 5.04 ;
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
        RECT 8.78 0 8.98 0.5 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.42 0.95 13.92 1.15 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 13.92 4.84 ;
      LAYER Metal4 ;
        RECT 9.44 0 10.24 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 13.92 1.06 ;
      LAYER Metal4 ;
        RECT 6.08 0 6.88 5.04 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.1 13.92 0.4 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.84 0.85 1.34 ;
      RECT 2.13 0.84 2.29 1.34 ;
      RECT 4.08 0.84 4.24 1.6 ;
      RECT 6.9 0.84 7.06 1.34 ;
      RECT 7.92 0.84 8.08 1.34 ;
      RECT 9.45 0.84 9.61 1.34 ;
      RECT 10.26 0.84 10.42 1.94 ;
      RECT 13.06 0.84 13.22 1.94 ;
      RECT 0.18 1.34 0.34 1.94 ;
      RECT 0.18 1.34 0.34 3.98 ;
      RECT 0.69 1.34 0.85 1.94 ;
      RECT 1.62 1.34 1.78 1.94 ;
      RECT 1.62 1.34 1.78 3.98 ;
      RECT 2.13 1.34 2.29 1.94 ;
      RECT 3.06 1.34 3.22 1.94 ;
      RECT 4.08 1.34 4.24 1.6 ;
      RECT 4.59 1.34 4.75 1.94 ;
      RECT 5.33 1.34 5.49 1.94 ;
      RECT 5.84 1.34 6 1.94 ;
      RECT 6.35 1.34 6.51 1.94 ;
      RECT 6.9 1.34 7.06 1.94 ;
      RECT 7.41 1.34 7.57 1.94 ;
      RECT 7.92 1.34 8.08 1.94 ;
      RECT 8.43 1.34 8.59 1.94 ;
      RECT 9.45 1.34 9.61 1.94 ;
      RECT 10.26 1.34 10.42 1.94 ;
      RECT 11.76 1.34 11.92 1.94 ;
      RECT 13.06 1.34 13.22 1.94 ;
      RECT 13.57 1.34 13.73 1.94 ;
      RECT 13.57 1.34 13.73 4.12 ;
      RECT 13.575 1.34 13.785 1.63 ;
      RECT 5.815 1.495 6.025 1.785 ;
      RECT 11.655 1.495 11.865 1.785 ;
      RECT 4.96 1.73 5.12 1.99 ;
      RECT 2.975 1.755 3.265 1.965 ;
      RECT 3.505 1.755 3.795 1.965 ;
      RECT 3.06 1.78 5.12 1.94 ;
      RECT 5.33 1.94 5.49 2.33 ;
      RECT 6.35 1.94 6.51 2.72 ;
      RECT 7.41 1.94 7.57 2.33 ;
      RECT 8.43 1.94 8.59 2.33 ;
      RECT 3.91 2.12 4.07 2.38 ;
      RECT 6.01 2.12 6.17 2.38 ;
      RECT 8.09 2.12 8.25 2.38 ;
      RECT 10.72 2.12 10.88 3.11 ;
      RECT 11.2 2.12 11.36 3.11 ;
      RECT 11.54 2.12 11.8 2.28 ;
      RECT 11.54 2.12 12.24 2.28 ;
      RECT 12.16 2.12 12.32 3.11 ;
      RECT 12.64 2.12 12.8 3.11 ;
      RECT 3.935 2.145 4.225 2.355 ;
      RECT 8.43 2.145 9.025 2.355 ;
      RECT 8.735 2.145 9.025 2.355 ;
      RECT 3.91 2.17 6.17 2.33 ;
      RECT 6.9 2.17 8.25 2.33 ;
      RECT 6.9 2.17 7.06 3.34 ;
      RECT 10.695 2.195 10.905 2.485 ;
      RECT 12.135 2.28 12.345 2.57 ;
      RECT 1.055 2.435 1.345 2.645 ;
      RECT 2.495 2.435 2.785 2.645 ;
      RECT 0.52 2.46 0.78 2.62 ;
      RECT 0.52 2.46 1.28 2.62 ;
      RECT 1.96 2.46 2.22 2.62 ;
      RECT 1.96 2.46 2.72 2.62 ;
      RECT 10.6 2.485 10.76 2.745 ;
      RECT 10.6 2.485 10.8 2.745 ;
      RECT 12.72 2.485 12.88 2.745 ;
      RECT 3.23 2.51 3.39 2.77 ;
      RECT 4.415 2.51 4.705 2.72 ;
      RECT 7.24 2.51 7.4 2.77 ;
      RECT 7.295 2.535 7.585 2.745 ;
      RECT 3.23 2.56 6.51 2.72 ;
      RECT 4.08 2.56 4.24 3.34 ;
      RECT 5.45 2.56 5.71 2.72 ;
      RECT 7.24 2.56 9.44 2.72 ;
      RECT 8.635 2.56 8.895 2.72 ;
      RECT 12.615 2.745 12.825 3.035 ;
      RECT 11.175 2.82 11.385 3.11 ;
      RECT 3.74 2.9 3.9 3.16 ;
      RECT 4.42 2.9 4.58 3.16 ;
      RECT 4.895 2.9 5.185 3.11 ;
      RECT 13.22 2.9 13.38 3.16 ;
      RECT 5.775 2.925 6.065 3.135 ;
      RECT 7.775 2.925 8.065 3.135 ;
      RECT 3.06 2.95 3.9 3.11 ;
      RECT 3.06 2.95 3.22 3.34 ;
      RECT 4.42 2.95 6.065 3.11 ;
      RECT 5.33 2.95 5.49 3.34 ;
      RECT 7.7 2.95 7.96 3.11 ;
      RECT 7.7 2.95 9.405 3.11 ;
      RECT 9.145 2.95 9.405 3.11 ;
      RECT 11.28 2.95 11.63 3.11 ;
      RECT 11.37 2.95 11.63 3.11 ;
      RECT 12.05 2.95 12.31 3.11 ;
      RECT 12.24 2.95 12.31 3.11 ;
      RECT 13.06 2.95 13.38 3.11 ;
      RECT 13.06 2.95 13.22 3.55 ;
      RECT 0.18 3.04 0.34 3.98 ;
      RECT 0.69 3.04 0.85 3.98 ;
      RECT 1.62 3.04 1.78 3.98 ;
      RECT 2.13 3.04 2.29 3.98 ;
      RECT 8.775 3.325 8.985 3.615 ;
      RECT 11.655 3.325 11.865 3.615 ;
      RECT 3.06 3.34 3.22 4.12 ;
      RECT 3.57 3.34 3.73 4.12 ;
      RECT 4.08 3.34 4.24 4.12 ;
      RECT 5.33 3.34 5.49 4.12 ;
      RECT 6.35 3.34 6.51 4.12 ;
      RECT 6.9 3.34 7.06 4.12 ;
      RECT 7.92 3.34 8.08 4.12 ;
      RECT 8.9 3.34 9.14 3.73 ;
      RECT 8.94 3.34 9.1 3.6 ;
      RECT 10.26 3.34 10.42 4.12 ;
      RECT 10.26 3.34 10.42 4.62 ;
      RECT 11.76 3.34 11.92 3.6 ;
      RECT 13.57 3.34 13.73 4.12 ;
      RECT 8.775 3.39 9.1 3.55 ;
      RECT 11.76 3.39 13.22 3.55 ;
      RECT 3.545 3.585 3.755 3.875 ;
      RECT 0.135 3.69 0.345 3.98 ;
      RECT 1.575 3.69 1.785 3.98 ;
      RECT 4.59 3.86 4.75 4.12 ;
      RECT 8.43 3.86 8.59 4.12 ;
      RECT 9.45 3.86 9.61 4.12 ;
      RECT 13.06 3.86 13.22 4.12 ;
      RECT 13.06 3.86 13.22 4.62 ;
      RECT 8.43 3.91 9.61 4.07 ;
      RECT 0.69 3.98 0.85 4.62 ;
      RECT 2.13 3.98 2.29 4.62 ;
      RECT 4.59 4.12 4.75 4.62 ;
      RECT 6.35 4.12 6.51 4.62 ;
      RECT 7.92 4.12 8.08 4.62 ;
    LAYER Metal2 ;
      RECT 8.78 0 8.98 2.395 ;
      RECT 6.38 0.065 6.58 0.355 ;
      RECT 6.38 0.065 6.58 0.985 ;
      RECT 6.38 0.695 6.58 0.985 ;
      RECT 7.82 0.905 8.02 1.195 ;
      RECT 7.82 0.905 8.02 3.175 ;
      RECT 10.7 0.905 10.9 1.195 ;
      RECT 10.7 0.905 10.9 2.485 ;
      RECT 13.58 0.905 13.78 1.195 ;
      RECT 13.58 0.905 13.78 1.63 ;
      RECT 13.58 1.34 13.78 1.63 ;
      RECT 5.82 1.495 6.02 1.785 ;
      RECT 5.82 1.495 6.02 3.175 ;
      RECT 11.66 1.495 11.86 1.785 ;
      RECT 11.66 1.495 11.86 3.615 ;
      RECT 3.02 1.715 3.22 2.005 ;
      RECT 3.02 1.715 3.22 3.715 ;
      RECT 3.55 1.715 3.75 2.005 ;
      RECT 3.55 1.715 3.75 3.875 ;
      RECT 3.98 2.105 4.18 2.395 ;
      RECT 3.98 2.105 4.18 4.975 ;
      RECT 8.78 2.105 8.98 2.395 ;
      RECT 8.78 2.105 8.98 3.615 ;
      RECT 10.7 2.195 10.9 2.485 ;
      RECT 12.14 2.28 12.34 2.57 ;
      RECT 12.14 2.28 12.34 3.715 ;
      RECT 1.1 2.395 1.3 2.685 ;
      RECT 1.1 2.395 1.3 5.04 ;
      RECT 2.54 2.395 2.74 2.685 ;
      RECT 2.54 2.395 2.74 5.04 ;
      RECT 4.46 2.47 4.66 2.76 ;
      RECT 4.46 2.47 4.66 4.555 ;
      RECT 7.34 2.495 7.54 2.785 ;
      RECT 7.34 2.495 7.54 3.715 ;
      RECT 11.18 2.695 11.38 3.42 ;
      RECT 4.94 2.715 5.14 3.44 ;
      RECT 12.62 2.745 12.82 3.035 ;
      RECT 12.62 2.745 12.82 4.135 ;
      RECT 11.18 2.82 11.38 3.11 ;
      RECT 4.94 2.86 5.14 3.15 ;
      RECT 5.82 2.885 6.02 3.175 ;
      RECT 7.82 2.885 8.02 3.175 ;
      RECT 4.94 3.005 5.14 3.295 ;
      RECT 11.18 3.005 11.38 3.295 ;
      RECT 8.78 3.325 8.98 3.615 ;
      RECT 11.66 3.325 11.86 3.615 ;
      RECT 3.02 3.425 3.22 3.715 ;
      RECT 7.34 3.425 7.54 3.715 ;
      RECT 12.14 3.425 12.34 3.715 ;
      RECT 3.55 3.585 3.75 3.875 ;
      RECT 0.14 3.69 0.34 3.98 ;
      RECT 0.14 3.69 0.34 4.975 ;
      RECT 1.58 3.69 1.78 3.98 ;
      RECT 1.58 3.69 1.78 4.555 ;
      RECT 2.54 3.845 2.74 4.135 ;
      RECT 12.62 3.845 12.82 4.135 ;
      RECT 9.74 4.255 9.94 4.975 ;
      RECT 1.58 4.265 1.78 4.555 ;
      RECT 4.46 4.265 4.66 4.555 ;
      RECT 9.74 4.475 9.94 4.765 ;
      RECT 0.14 4.685 0.34 4.975 ;
      RECT 3.98 4.685 4.18 4.975 ;
      RECT 9.74 4.685 9.94 4.975 ;
    LAYER Metal3 ;
      RECT 6.12 0.11 6.84 0.31 ;
      RECT 6.335 0.11 6.625 0.31 ;
      RECT 0 0.95 10.945 1.15 ;
      RECT 7.775 0.95 8.065 1.15 ;
      RECT 10.655 0.95 10.945 1.15 ;
      RECT 13.195 0.95 13.92 1.15 ;
      RECT 4.895 3.05 5.185 3.25 ;
      RECT 4.895 3.05 11.425 3.25 ;
      RECT 11.135 3.05 11.425 3.25 ;
      RECT 2.975 3.47 3.265 3.67 ;
      RECT 2.975 3.47 12.385 3.67 ;
      RECT 7.295 3.47 7.585 3.67 ;
      RECT 12.095 3.47 12.385 3.67 ;
      RECT 2.495 3.89 2.785 4.09 ;
      RECT 2.495 3.89 12.865 4.09 ;
      RECT 12.575 3.89 12.865 4.09 ;
      RECT 1.535 4.31 1.825 4.51 ;
      RECT 1.535 4.31 4.705 4.51 ;
      RECT 4.415 4.31 4.705 4.51 ;
      RECT 0.095 4.73 0.385 4.93 ;
      RECT 0.095 4.73 4.225 4.93 ;
      RECT 3.935 4.73 4.225 4.93 ;
      RECT 9.48 4.73 10.2 4.93 ;
      RECT 9.695 4.73 9.985 4.93 ;
  END
END jimco_fa_slice

END LIBRARY

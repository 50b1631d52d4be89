# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_c52_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_c52_slice 0 0 ;
  SIZE 34.08 BY 5.04 ;
  SYMMETRY X Y ;
  PIN x1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.14 4.54 24.34 5.04 ;
    END
  END x1
  PIN x2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.66 4.54 23.86 5.04 ;
    END
  END x2
  PIN x3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.98 4.54 28.18 5.04 ;
    END
  END x3
  PIN x4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.5 4.54 27.7 5.04 ;
    END
  END x4
  PIN x5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 4.54 1.78 5.04 ;
    END
  END x5
  PIN cin1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.95 0.5 1.15 ;
    END
  END cin1
  PIN cin2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 0.5 1.57 ;
    END
  END cin2
  PIN sum
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0 6.1 0.5 ;
    END
  END sum
  PIN carry
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.7 0 10.9 0.5 ;
    END
  END carry
  PIN cout1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.58 0.95 34.08 1.15 ;
    END
  END cout1
  PIN cout2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.58 1.37 34.08 1.57 ;
    END
  END cout2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 34.08 4.84 ;
      LAYER Metal4 ;
        RECT 21.44 0 22.24 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.62 34.08 1.06 ;
      LAYER Metal4 ;
        RECT 11.36 0 12.16 5.04 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.1 34.08 0.4 ;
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
      RECT 12.24 0.84 12.4 1.6 ;
      RECT 16.08 0.84 16.24 1.6 ;
      RECT 18.9 0.84 19.06 1.94 ;
      RECT 21.7 0.84 21.86 1.94 ;
      RECT 23.76 0.84 23.92 1.6 ;
      RECT 27.6 0.84 27.76 1.6 ;
      RECT 30.42 0.84 30.58 1.94 ;
      RECT 33.22 0.84 33.38 1.94 ;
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
      RECT 11.22 1.34 11.38 1.94 ;
      RECT 12.24 1.34 12.4 1.6 ;
      RECT 12.75 1.34 12.91 1.94 ;
      RECT 13.49 1.34 13.65 1.94 ;
      RECT 14 1.34 14.16 1.94 ;
      RECT 14.51 1.34 14.67 1.94 ;
      RECT 15.06 1.34 15.22 1.94 ;
      RECT 16.08 1.34 16.24 1.6 ;
      RECT 16.59 1.34 16.75 1.94 ;
      RECT 17.33 1.34 17.49 1.94 ;
      RECT 17.84 1.34 18 1.94 ;
      RECT 18.35 1.34 18.51 1.94 ;
      RECT 18.9 1.34 19.06 1.94 ;
      RECT 20.4 1.34 20.56 1.94 ;
      RECT 21.7 1.34 21.86 1.94 ;
      RECT 22.21 1.34 22.37 1.94 ;
      RECT 22.21 1.34 22.37 4.12 ;
      RECT 22.215 1.34 22.425 1.63 ;
      RECT 22.74 1.34 22.9 1.94 ;
      RECT 23.76 1.34 23.92 1.6 ;
      RECT 24.27 1.34 24.43 1.94 ;
      RECT 25.01 1.34 25.17 1.94 ;
      RECT 25.52 1.34 25.68 1.94 ;
      RECT 26.03 1.34 26.19 1.94 ;
      RECT 26.58 1.34 26.74 1.94 ;
      RECT 27.6 1.34 27.76 1.6 ;
      RECT 28.11 1.34 28.27 1.94 ;
      RECT 28.85 1.34 29.01 1.94 ;
      RECT 29.36 1.34 29.52 1.94 ;
      RECT 29.87 1.34 30.03 1.94 ;
      RECT 30.42 1.34 30.58 1.94 ;
      RECT 31.92 1.34 32.08 1.94 ;
      RECT 33.22 1.34 33.38 1.94 ;
      RECT 33.73 1.34 33.89 1.94 ;
      RECT 33.73 1.34 33.89 4.12 ;
      RECT 33.735 1.34 33.945 1.63 ;
      RECT 2.935 1.495 3.145 1.785 ;
      RECT 8.775 1.495 8.985 1.785 ;
      RECT 13.975 1.495 14.185 1.785 ;
      RECT 17.815 1.495 18.025 1.785 ;
      RECT 20.295 1.495 20.505 1.785 ;
      RECT 25.495 1.495 25.705 1.785 ;
      RECT 29.335 1.495 29.545 1.785 ;
      RECT 31.815 1.495 32.025 1.785 ;
      RECT 2.08 1.73 2.24 1.99 ;
      RECT 13.12 1.73 13.28 1.99 ;
      RECT 16.96 1.73 17.12 1.99 ;
      RECT 24.64 1.73 24.8 1.99 ;
      RECT 28.48 1.73 28.64 1.99 ;
      RECT 0.095 1.755 0.385 1.965 ;
      RECT 0.625 1.755 0.915 1.965 ;
      RECT 11.135 1.755 11.425 1.965 ;
      RECT 11.665 1.755 11.955 1.965 ;
      RECT 14.975 1.755 15.265 1.965 ;
      RECT 15.505 1.755 15.795 1.965 ;
      RECT 22.655 1.755 22.945 1.965 ;
      RECT 23.185 1.755 23.475 1.965 ;
      RECT 26.495 1.755 26.785 1.965 ;
      RECT 27.025 1.755 27.315 1.965 ;
      RECT 0.18 1.78 2.24 1.94 ;
      RECT 11.22 1.78 13.28 1.94 ;
      RECT 15.06 1.78 17.12 1.94 ;
      RECT 22.74 1.78 24.8 1.94 ;
      RECT 26.58 1.78 28.64 1.94 ;
      RECT 2.45 1.94 2.61 2.33 ;
      RECT 3.47 1.94 3.63 2.72 ;
      RECT 4.53 1.94 4.69 2.33 ;
      RECT 5.55 1.94 5.71 2.33 ;
      RECT 13.49 1.94 13.65 2.33 ;
      RECT 14.51 1.94 14.67 2.72 ;
      RECT 17.33 1.94 17.49 2.33 ;
      RECT 18.35 1.94 18.51 2.72 ;
      RECT 25.01 1.94 25.17 2.33 ;
      RECT 26.03 1.94 26.19 2.72 ;
      RECT 28.85 1.94 29.01 2.33 ;
      RECT 29.87 1.94 30.03 2.72 ;
      RECT 1.03 2.12 1.19 2.38 ;
      RECT 3.13 2.12 3.29 2.38 ;
      RECT 5.21 2.12 5.37 2.38 ;
      RECT 7.84 2.12 8 3.11 ;
      RECT 8.32 2.12 8.48 3.11 ;
      RECT 8.66 2.12 8.92 2.28 ;
      RECT 8.66 2.12 9.36 2.28 ;
      RECT 9.28 2.12 9.44 3.11 ;
      RECT 9.76 2.12 9.92 3.11 ;
      RECT 12.07 2.12 12.23 2.38 ;
      RECT 14.17 2.12 14.33 2.38 ;
      RECT 15.91 2.12 16.07 2.38 ;
      RECT 18.01 2.12 18.17 2.38 ;
      RECT 19.36 2.12 19.52 3.11 ;
      RECT 19.84 2.12 20 3.11 ;
      RECT 20.18 2.12 20.44 2.28 ;
      RECT 20.18 2.12 20.88 2.28 ;
      RECT 20.8 2.12 20.96 3.11 ;
      RECT 21.28 2.12 21.44 3.11 ;
      RECT 23.59 2.12 23.75 2.38 ;
      RECT 25.69 2.12 25.85 2.38 ;
      RECT 27.43 2.12 27.59 2.38 ;
      RECT 29.53 2.12 29.69 2.38 ;
      RECT 30.88 2.12 31.04 3.11 ;
      RECT 31.36 2.12 31.52 3.11 ;
      RECT 31.7 2.12 31.96 2.28 ;
      RECT 31.7 2.12 32.4 2.28 ;
      RECT 32.32 2.12 32.48 3.11 ;
      RECT 32.8 2.12 32.96 3.11 ;
      RECT 1.055 2.145 1.345 2.355 ;
      RECT 5.55 2.145 6.145 2.355 ;
      RECT 5.855 2.145 6.145 2.355 ;
      RECT 12.095 2.145 12.385 2.355 ;
      RECT 15.935 2.145 16.225 2.355 ;
      RECT 23.615 2.145 23.905 2.355 ;
      RECT 27.455 2.145 27.745 2.355 ;
      RECT 1.03 2.17 3.29 2.33 ;
      RECT 4.02 2.17 5.37 2.33 ;
      RECT 4.02 2.17 4.18 3.34 ;
      RECT 12.07 2.17 14.33 2.33 ;
      RECT 15.91 2.17 18.17 2.33 ;
      RECT 23.59 2.17 25.85 2.33 ;
      RECT 27.43 2.17 29.69 2.33 ;
      RECT 7.815 2.195 8.025 2.485 ;
      RECT 19.335 2.195 19.545 2.485 ;
      RECT 9.255 2.28 9.465 2.57 ;
      RECT 20.775 2.28 20.985 2.57 ;
      RECT 32.295 2.28 32.505 2.57 ;
      RECT 7.72 2.485 7.88 2.745 ;
      RECT 7.72 2.485 7.92 2.745 ;
      RECT 9.84 2.485 10 2.745 ;
      RECT 19.24 2.485 19.4 2.745 ;
      RECT 19.24 2.485 19.44 2.745 ;
      RECT 21.36 2.485 21.52 2.745 ;
      RECT 30.76 2.485 30.92 2.745 ;
      RECT 30.76 2.485 30.96 2.745 ;
      RECT 32.88 2.485 33.04 2.745 ;
      RECT 0.35 2.51 0.51 2.77 ;
      RECT 1.535 2.51 1.825 2.72 ;
      RECT 4.36 2.51 4.52 2.77 ;
      RECT 11.39 2.51 11.55 2.77 ;
      RECT 12.575 2.51 12.865 2.72 ;
      RECT 15.23 2.51 15.39 2.77 ;
      RECT 16.415 2.51 16.705 2.72 ;
      RECT 22.91 2.51 23.07 2.77 ;
      RECT 24.095 2.51 24.385 2.72 ;
      RECT 26.75 2.51 26.91 2.77 ;
      RECT 27.935 2.51 28.225 2.72 ;
      RECT 4.415 2.535 4.705 2.745 ;
      RECT 0.35 2.56 3.63 2.72 ;
      RECT 1.2 2.56 1.36 3.34 ;
      RECT 2.57 2.56 2.83 2.72 ;
      RECT 4.36 2.56 6.56 2.72 ;
      RECT 5.755 2.56 6.015 2.72 ;
      RECT 11.39 2.56 14.67 2.72 ;
      RECT 12.24 2.56 12.4 3.34 ;
      RECT 13.61 2.56 13.87 2.72 ;
      RECT 15.23 2.56 18.51 2.72 ;
      RECT 16.08 2.56 16.24 3.34 ;
      RECT 17.45 2.56 17.71 2.72 ;
      RECT 22.91 2.56 26.19 2.72 ;
      RECT 23.76 2.56 23.92 3.34 ;
      RECT 25.13 2.56 25.39 2.72 ;
      RECT 26.75 2.56 30.03 2.72 ;
      RECT 27.6 2.56 27.76 3.34 ;
      RECT 28.97 2.56 29.23 2.72 ;
      RECT 9.735 2.745 9.945 3.035 ;
      RECT 21.255 2.745 21.465 3.035 ;
      RECT 30.855 2.745 31.065 3.035 ;
      RECT 32.775 2.745 32.985 3.035 ;
      RECT 8.295 2.82 8.505 3.11 ;
      RECT 19.815 2.82 20.025 3.11 ;
      RECT 31.335 2.82 31.545 3.11 ;
      RECT 0.86 2.9 1.02 3.16 ;
      RECT 1.54 2.9 1.7 3.16 ;
      RECT 10.34 2.9 10.5 3.16 ;
      RECT 11.9 2.9 12.06 3.16 ;
      RECT 12.58 2.9 12.74 3.16 ;
      RECT 13.055 2.9 13.345 3.11 ;
      RECT 15.74 2.9 15.9 3.16 ;
      RECT 16.42 2.9 16.58 3.16 ;
      RECT 16.895 2.9 17.185 3.11 ;
      RECT 21.86 2.9 22.02 3.16 ;
      RECT 23.42 2.9 23.58 3.16 ;
      RECT 24.1 2.9 24.26 3.16 ;
      RECT 24.575 2.9 24.865 3.11 ;
      RECT 27.26 2.9 27.42 3.16 ;
      RECT 27.94 2.9 28.1 3.16 ;
      RECT 33.38 2.9 33.54 3.16 ;
      RECT 2.895 2.925 3.185 3.135 ;
      RECT 4.895 2.925 5.185 3.135 ;
      RECT 13.935 2.925 14.225 3.135 ;
      RECT 17.775 2.925 18.065 3.135 ;
      RECT 25.455 2.925 25.745 3.135 ;
      RECT 29.295 2.925 29.585 3.135 ;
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
      RECT 11.22 2.95 12.06 3.11 ;
      RECT 11.22 2.95 11.38 3.34 ;
      RECT 12.58 2.95 14.225 3.11 ;
      RECT 13.49 2.95 13.65 3.34 ;
      RECT 15.06 2.95 15.9 3.11 ;
      RECT 15.06 2.95 15.22 3.34 ;
      RECT 16.42 2.95 18.065 3.11 ;
      RECT 17.33 2.95 17.49 3.34 ;
      RECT 19.92 2.95 20.27 3.11 ;
      RECT 20.01 2.95 20.27 3.11 ;
      RECT 20.69 2.95 20.95 3.11 ;
      RECT 20.88 2.95 20.95 3.11 ;
      RECT 21.7 2.95 22.02 3.11 ;
      RECT 21.7 2.95 21.86 3.55 ;
      RECT 22.74 2.95 23.58 3.11 ;
      RECT 22.74 2.95 22.9 3.34 ;
      RECT 24.1 2.95 25.745 3.11 ;
      RECT 25.01 2.95 25.17 3.34 ;
      RECT 26.58 2.95 27.42 3.11 ;
      RECT 26.58 2.95 26.74 3.34 ;
      RECT 27.94 2.95 29.585 3.11 ;
      RECT 28.85 2.95 29.01 3.34 ;
      RECT 31.44 2.95 31.79 3.11 ;
      RECT 31.53 2.95 31.79 3.11 ;
      RECT 32.21 2.95 32.47 3.11 ;
      RECT 32.4 2.95 32.47 3.11 ;
      RECT 33.22 2.95 33.54 3.11 ;
      RECT 33.22 2.95 33.38 3.55 ;
      RECT 5.895 3.325 6.105 3.615 ;
      RECT 8.775 3.325 8.985 3.615 ;
      RECT 20.295 3.325 20.505 3.615 ;
      RECT 31.815 3.325 32.025 3.615 ;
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
      RECT 11.22 3.34 11.38 4.12 ;
      RECT 11.73 3.34 11.89 4.12 ;
      RECT 12.24 3.34 12.4 4.12 ;
      RECT 13.49 3.34 13.65 4.12 ;
      RECT 14.51 3.34 14.67 4.12 ;
      RECT 15.06 3.34 15.22 4.12 ;
      RECT 15.57 3.34 15.73 4.12 ;
      RECT 16.08 3.34 16.24 4.12 ;
      RECT 17.33 3.34 17.49 4.12 ;
      RECT 18.35 3.34 18.51 4.12 ;
      RECT 18.9 3.34 19.06 4.12 ;
      RECT 18.9 3.34 19.06 4.62 ;
      RECT 20.4 3.34 20.56 3.6 ;
      RECT 22.21 3.34 22.37 4.12 ;
      RECT 22.74 3.34 22.9 4.12 ;
      RECT 23.25 3.34 23.41 4.12 ;
      RECT 23.76 3.34 23.92 4.12 ;
      RECT 25.01 3.34 25.17 4.12 ;
      RECT 26.03 3.34 26.19 4.12 ;
      RECT 26.58 3.34 26.74 4.12 ;
      RECT 27.09 3.34 27.25 4.12 ;
      RECT 27.6 3.34 27.76 4.12 ;
      RECT 28.85 3.34 29.01 4.12 ;
      RECT 29.87 3.34 30.03 4.12 ;
      RECT 30.42 3.34 30.58 4.12 ;
      RECT 30.42 3.34 30.58 4.62 ;
      RECT 31.92 3.34 32.08 3.6 ;
      RECT 33.73 3.34 33.89 4.12 ;
      RECT 5.895 3.39 6.22 3.55 ;
      RECT 8.88 3.39 10.34 3.55 ;
      RECT 20.4 3.39 21.86 3.55 ;
      RECT 31.92 3.39 33.38 3.55 ;
      RECT 0.665 3.585 0.875 3.875 ;
      RECT 11.705 3.585 11.915 3.875 ;
      RECT 15.545 3.585 15.755 3.875 ;
      RECT 23.225 3.585 23.435 3.875 ;
      RECT 27.065 3.585 27.275 3.875 ;
      RECT 1.71 3.86 1.87 4.12 ;
      RECT 5.55 3.86 5.71 4.12 ;
      RECT 6.57 3.86 6.73 4.12 ;
      RECT 10.18 3.86 10.34 4.12 ;
      RECT 10.18 3.86 10.34 4.62 ;
      RECT 12.75 3.86 12.91 4.12 ;
      RECT 16.59 3.86 16.75 4.12 ;
      RECT 21.7 3.86 21.86 4.12 ;
      RECT 21.7 3.86 21.86 4.62 ;
      RECT 24.27 3.86 24.43 4.12 ;
      RECT 28.11 3.86 28.27 4.12 ;
      RECT 33.22 3.86 33.38 4.12 ;
      RECT 33.22 3.86 33.38 4.62 ;
      RECT 5.55 3.91 6.73 4.07 ;
      RECT 1.71 4.12 1.87 4.62 ;
      RECT 3.47 4.12 3.63 4.62 ;
      RECT 5.04 4.12 5.2 4.62 ;
      RECT 12.75 4.12 12.91 4.62 ;
      RECT 14.51 4.12 14.67 4.62 ;
      RECT 16.59 4.12 16.75 4.62 ;
      RECT 18.35 4.12 18.51 4.62 ;
      RECT 24.27 4.12 24.43 4.62 ;
      RECT 26.03 4.12 26.19 4.62 ;
      RECT 28.11 4.12 28.27 4.62 ;
      RECT 29.87 4.12 30.03 4.62 ;
    LAYER Metal2 ;
      RECT 5.9 0 6.1 2.395 ;
      RECT 10.7 0 10.9 1.63 ;
      RECT 11.66 0.065 11.86 0.355 ;
      RECT 11.66 0.065 11.86 0.985 ;
      RECT 11.66 0.695 11.86 0.985 ;
      RECT 1.1 0.905 1.3 1.195 ;
      RECT 1.1 0.905 1.3 2.395 ;
      RECT 19.34 0.905 19.54 1.195 ;
      RECT 19.34 0.905 19.54 2.485 ;
      RECT 33.74 0.905 33.94 1.195 ;
      RECT 33.74 0.905 33.94 1.63 ;
      RECT 22.22 1.115 22.42 1.84 ;
      RECT 4.94 1.325 5.14 1.615 ;
      RECT 4.94 1.325 5.14 3.175 ;
      RECT 7.82 1.325 8.02 1.615 ;
      RECT 7.82 1.325 8.02 2.485 ;
      RECT 22.22 1.325 22.42 1.615 ;
      RECT 10.7 1.34 10.9 1.63 ;
      RECT 22.22 1.34 22.42 1.63 ;
      RECT 33.74 1.34 33.94 1.63 ;
      RECT 2.94 1.495 3.14 1.785 ;
      RECT 2.94 1.495 3.14 3.175 ;
      RECT 8.78 1.495 8.98 1.785 ;
      RECT 8.78 1.495 8.98 3.615 ;
      RECT 13.98 1.495 14.18 1.785 ;
      RECT 13.98 1.495 14.18 3.175 ;
      RECT 17.82 1.495 18.02 1.785 ;
      RECT 17.82 1.495 18.02 3.175 ;
      RECT 20.3 1.495 20.5 1.785 ;
      RECT 20.3 1.495 20.5 3.615 ;
      RECT 25.5 1.495 25.7 1.785 ;
      RECT 25.5 1.495 25.7 3.175 ;
      RECT 29.34 1.495 29.54 1.785 ;
      RECT 29.34 1.495 29.54 3.175 ;
      RECT 31.82 1.495 32.02 1.785 ;
      RECT 31.82 1.495 32.02 3.615 ;
      RECT 0.14 1.715 0.34 2.005 ;
      RECT 0.14 1.715 0.34 4.975 ;
      RECT 0.67 1.715 0.87 2.005 ;
      RECT 0.67 1.715 0.87 3.875 ;
      RECT 11.18 1.715 11.38 2.005 ;
      RECT 11.18 1.715 11.38 4.135 ;
      RECT 11.71 1.715 11.91 2.005 ;
      RECT 11.71 1.715 11.91 3.875 ;
      RECT 15.02 1.715 15.22 2.005 ;
      RECT 15.02 1.715 15.22 4.555 ;
      RECT 15.55 1.715 15.75 2.005 ;
      RECT 15.55 1.715 15.75 3.875 ;
      RECT 22.7 1.715 22.9 2.005 ;
      RECT 22.7 1.715 22.9 3.715 ;
      RECT 23.23 1.715 23.43 2.005 ;
      RECT 23.23 1.715 23.43 3.875 ;
      RECT 26.54 1.715 26.74 2.005 ;
      RECT 26.54 1.715 26.74 4.135 ;
      RECT 27.07 1.715 27.27 2.005 ;
      RECT 27.07 1.715 27.27 3.875 ;
      RECT 1.1 2.105 1.3 2.395 ;
      RECT 5.9 2.105 6.1 2.395 ;
      RECT 5.9 2.105 6.1 3.615 ;
      RECT 12.14 2.105 12.34 2.395 ;
      RECT 12.14 2.105 12.34 4.975 ;
      RECT 15.98 2.105 16.18 2.395 ;
      RECT 15.98 2.105 16.18 4.135 ;
      RECT 23.66 2.105 23.86 2.395 ;
      RECT 23.66 2.105 23.86 5.04 ;
      RECT 27.5 2.105 27.7 2.395 ;
      RECT 27.5 2.105 27.7 5.04 ;
      RECT 7.82 2.195 8.02 2.485 ;
      RECT 19.34 2.195 19.54 2.485 ;
      RECT 9.26 2.28 9.46 2.57 ;
      RECT 9.26 2.28 9.46 4.135 ;
      RECT 20.78 2.28 20.98 2.57 ;
      RECT 20.78 2.28 20.98 4.555 ;
      RECT 32.3 2.28 32.5 2.57 ;
      RECT 32.3 2.28 32.5 3.715 ;
      RECT 1.58 2.47 1.78 2.76 ;
      RECT 1.58 2.47 1.78 5.04 ;
      RECT 12.62 2.47 12.82 2.76 ;
      RECT 12.62 2.47 12.82 4.555 ;
      RECT 16.46 2.47 16.66 2.76 ;
      RECT 16.46 2.47 16.66 3.715 ;
      RECT 24.14 2.47 24.34 2.76 ;
      RECT 24.14 2.47 24.34 5.04 ;
      RECT 27.98 2.47 28.18 2.76 ;
      RECT 27.98 2.47 28.18 5.04 ;
      RECT 4.46 2.495 4.66 2.785 ;
      RECT 4.46 2.495 4.66 4.135 ;
      RECT 21.26 2.66 21.46 3.38 ;
      RECT 9.74 2.745 9.94 3.035 ;
      RECT 9.74 2.745 9.94 4.555 ;
      RECT 21.26 2.745 21.46 3.035 ;
      RECT 30.86 2.745 31.06 3.035 ;
      RECT 30.86 2.745 31.06 4.135 ;
      RECT 32.78 2.745 32.98 3.035 ;
      RECT 32.78 2.745 32.98 4.975 ;
      RECT 8.3 2.82 8.5 3.11 ;
      RECT 8.3 2.82 8.5 3.715 ;
      RECT 19.82 2.82 20.02 3.11 ;
      RECT 19.82 2.82 20.02 4.975 ;
      RECT 31.34 2.82 31.54 3.11 ;
      RECT 31.34 2.82 31.54 4.555 ;
      RECT 13.1 2.86 13.3 3.15 ;
      RECT 13.1 2.86 13.3 3.715 ;
      RECT 16.94 2.86 17.14 3.15 ;
      RECT 16.94 2.86 17.14 4.975 ;
      RECT 24.62 2.86 24.82 3.15 ;
      RECT 24.62 2.86 24.82 4.555 ;
      RECT 2.94 2.885 3.14 3.175 ;
      RECT 4.94 2.885 5.14 3.175 ;
      RECT 13.98 2.885 14.18 3.175 ;
      RECT 17.82 2.885 18.02 3.175 ;
      RECT 25.5 2.885 25.7 3.175 ;
      RECT 29.34 2.885 29.54 3.175 ;
      RECT 21.26 3.005 21.46 3.295 ;
      RECT 27.5 3.005 27.7 3.295 ;
      RECT 5.9 3.325 6.1 3.615 ;
      RECT 8.78 3.325 8.98 3.615 ;
      RECT 20.3 3.325 20.5 3.615 ;
      RECT 31.82 3.325 32.02 3.615 ;
      RECT 8.3 3.425 8.5 3.715 ;
      RECT 13.1 3.425 13.3 3.715 ;
      RECT 16.46 3.425 16.66 3.715 ;
      RECT 22.7 3.425 22.9 3.715 ;
      RECT 32.3 3.425 32.5 3.715 ;
      RECT 0.67 3.585 0.87 3.875 ;
      RECT 11.71 3.585 11.91 3.875 ;
      RECT 15.55 3.585 15.75 3.875 ;
      RECT 23.23 3.585 23.43 3.875 ;
      RECT 27.07 3.585 27.27 3.875 ;
      RECT 4.46 3.845 4.66 4.135 ;
      RECT 9.26 3.845 9.46 4.135 ;
      RECT 11.18 3.845 11.38 4.135 ;
      RECT 15.98 3.845 16.18 4.135 ;
      RECT 26.54 3.845 26.74 4.135 ;
      RECT 27.98 3.845 28.18 4.135 ;
      RECT 30.86 3.845 31.06 4.135 ;
      RECT 21.74 4.255 21.94 4.975 ;
      RECT 1.58 4.265 1.78 4.555 ;
      RECT 9.74 4.265 9.94 4.555 ;
      RECT 12.62 4.265 12.82 4.555 ;
      RECT 15.02 4.265 15.22 4.555 ;
      RECT 20.78 4.265 20.98 4.555 ;
      RECT 24.62 4.265 24.82 4.555 ;
      RECT 31.34 4.265 31.54 4.555 ;
      RECT 21.74 4.475 21.94 4.765 ;
      RECT 0.14 4.685 0.34 4.975 ;
      RECT 12.14 4.685 12.34 4.975 ;
      RECT 16.94 4.685 17.14 4.975 ;
      RECT 19.82 4.685 20.02 4.975 ;
      RECT 21.74 4.685 21.94 4.975 ;
      RECT 32.78 4.685 32.98 4.975 ;
    LAYER Metal3 ;
      RECT 11.4 0.11 12.12 0.31 ;
      RECT 11.615 0.11 11.905 0.31 ;
      RECT 0 0.95 19.585 1.15 ;
      RECT 1.055 0.95 1.345 1.15 ;
      RECT 19.295 0.95 19.585 1.15 ;
      RECT 33.355 0.95 34.08 1.15 ;
      RECT 0 1.37 8.065 1.57 ;
      RECT 4.895 1.37 5.185 1.57 ;
      RECT 7.775 1.37 8.065 1.57 ;
      RECT 22.175 1.37 22.465 1.57 ;
      RECT 22.175 1.37 34.08 1.57 ;
      RECT 21.215 3.05 21.505 3.25 ;
      RECT 21.215 3.05 27.745 3.25 ;
      RECT 27.455 3.05 27.745 3.25 ;
      RECT 8.255 3.47 8.545 3.67 ;
      RECT 8.255 3.47 13.345 3.67 ;
      RECT 13.055 3.47 13.345 3.67 ;
      RECT 16.415 3.47 16.705 3.67 ;
      RECT 16.415 3.47 32.545 3.67 ;
      RECT 22.655 3.47 22.945 3.67 ;
      RECT 32.255 3.47 32.545 3.67 ;
      RECT 4.415 3.89 4.705 4.09 ;
      RECT 4.415 3.89 11.425 4.09 ;
      RECT 9.215 3.89 9.505 4.09 ;
      RECT 11.135 3.89 11.425 4.09 ;
      RECT 15.935 3.89 16.225 4.09 ;
      RECT 15.935 3.89 26.785 4.09 ;
      RECT 26.495 3.89 26.785 4.09 ;
      RECT 27.935 3.89 28.225 4.09 ;
      RECT 27.935 3.89 31.105 4.09 ;
      RECT 30.815 3.89 31.105 4.09 ;
      RECT 1.535 4.31 1.825 4.51 ;
      RECT 1.535 4.31 9.985 4.51 ;
      RECT 9.695 4.31 9.985 4.51 ;
      RECT 12.575 4.31 12.865 4.51 ;
      RECT 12.575 4.31 21.025 4.51 ;
      RECT 14.975 4.31 15.265 4.51 ;
      RECT 20.735 4.31 21.025 4.51 ;
      RECT 24.575 4.31 24.865 4.51 ;
      RECT 24.575 4.31 31.585 4.51 ;
      RECT 31.295 4.31 31.585 4.51 ;
      RECT 0.095 4.73 0.385 4.93 ;
      RECT 0.095 4.73 12.385 4.93 ;
      RECT 12.095 4.73 12.385 4.93 ;
      RECT 16.895 4.73 17.185 4.93 ;
      RECT 16.895 4.73 20.065 4.93 ;
      RECT 19.775 4.73 20.065 4.93 ;
      RECT 21.48 4.73 22.2 4.93 ;
      RECT 21.695 4.73 21.985 4.93 ;
      RECT 24.095 4.73 24.385 4.93 ;
      RECT 24.095 4.73 33.025 4.93 ;
      RECT 32.735 4.73 33.025 4.93 ;
  END
END jimco_c52_slice

END LIBRARY

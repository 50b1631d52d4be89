# Written by python -m jimco lef from the drawn shapes; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jimco_c52_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN jimco_c52_slice 0 0 ;
  SIZE 46.56 BY 5.04 ;
  SYMMETRY X Y ;
  PIN x1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.14 4.54 36.34 5.04 ;
    END
  END x1
  PIN x2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.58 4.54 37.78 5.04 ;
    END
  END x2
  PIN x3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.46 4.54 28.66 5.04 ;
    END
  END x3
  PIN x4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.9 4.54 30.1 5.04 ;
    END
  END x4
  PIN x5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.14 4.54 12.34 5.04 ;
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
        RECT 2.06 0 2.26 0.5 ;
    END
  END sum
  PIN carry
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0 7.06 0.5 ;
    END
  END carry
  PIN cout1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.06 0.95 46.56 1.15 ;
    END
  END cout1
  PIN cout2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.06 1.37 46.56 1.57 ;
    END
  END cout2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 46.56 4.84 ;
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
        RECT 0 0.62 46.56 1.06 ;
      LAYER Metal4 ;
        RECT 7.52 0 8.32 5.04 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.1 46.56 0.4 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.84 0.34 1.34 ;
      RECT 1.2 0.84 1.36 1.34 ;
      RECT 2.73 0.84 2.89 1.34 ;
      RECT 3.54 0.84 3.7 1.94 ;
      RECT 6.34 0.84 6.5 1.94 ;
      RECT 8.4 0.84 8.56 1.6 ;
      RECT 11.73 0.84 11.89 1.34 ;
      RECT 13.17 0.84 13.33 1.34 ;
      RECT 16.14 0.84 16.3 1.6 ;
      RECT 17.66 0.84 17.82 1.6 ;
      RECT 18.9 0.84 19.06 1.94 ;
      RECT 21.7 0.84 21.86 1.94 ;
      RECT 24.78 0.84 24.94 1.6 ;
      RECT 26.3 0.84 26.46 1.6 ;
      RECT 28.05 0.84 28.21 1.34 ;
      RECT 29.49 0.84 29.65 1.34 ;
      RECT 32.46 0.84 32.62 1.6 ;
      RECT 33.98 0.84 34.14 1.6 ;
      RECT 35.73 0.84 35.89 1.34 ;
      RECT 37.17 0.84 37.33 1.34 ;
      RECT 40.14 0.84 40.3 1.6 ;
      RECT 41.66 0.84 41.82 1.6 ;
      RECT 42.9 0.84 43.06 1.94 ;
      RECT 45.7 0.84 45.86 1.94 ;
      RECT 15.015 1.26 15.28 1.6 ;
      RECT 23.655 1.26 23.92 1.6 ;
      RECT 31.335 1.26 31.6 1.6 ;
      RECT 39.015 1.26 39.28 1.6 ;
      RECT 15.495 1.29 15.79 1.6 ;
      RECT 24.135 1.29 24.43 1.6 ;
      RECT 31.815 1.29 32.11 1.6 ;
      RECT 39.495 1.29 39.79 1.6 ;
      RECT 15.015 1.31 15.225 1.6 ;
      RECT 15.495 1.31 15.705 1.6 ;
      RECT 23.655 1.31 23.865 1.6 ;
      RECT 24.135 1.31 24.345 1.6 ;
      RECT 31.335 1.31 31.545 1.6 ;
      RECT 31.815 1.31 32.025 1.6 ;
      RECT 39.015 1.31 39.225 1.6 ;
      RECT 39.495 1.31 39.705 1.6 ;
      RECT 0.18 1.34 0.34 1.94 ;
      RECT 0.69 1.34 0.85 1.94 ;
      RECT 1.2 1.34 1.36 1.94 ;
      RECT 1.71 1.34 1.87 1.94 ;
      RECT 2.73 1.34 2.89 1.94 ;
      RECT 3.54 1.34 3.7 1.94 ;
      RECT 5.04 1.34 5.2 1.94 ;
      RECT 6.34 1.34 6.5 1.94 ;
      RECT 6.85 1.34 7.01 1.94 ;
      RECT 6.85 1.34 7.01 4.12 ;
      RECT 6.855 1.34 7.065 1.63 ;
      RECT 7.38 1.34 7.54 1.94 ;
      RECT 8.4 1.34 8.56 1.6 ;
      RECT 8.91 1.34 9.07 1.94 ;
      RECT 9.65 1.34 9.81 1.94 ;
      RECT 10.16 1.34 10.32 1.94 ;
      RECT 10.67 1.34 10.83 1.94 ;
      RECT 11.22 1.34 11.38 1.6 ;
      RECT 11.22 1.34 11.38 4.12 ;
      RECT 11.73 1.34 11.89 1.6 ;
      RECT 12.66 1.34 12.82 1.6 ;
      RECT 12.66 1.34 12.82 4.12 ;
      RECT 13.17 1.34 13.33 1.6 ;
      RECT 14.1 1.34 14.26 1.6 ;
      RECT 14.1 1.34 14.26 4.075 ;
      RECT 14.61 1.34 14.77 1.6 ;
      RECT 14.61 1.34 14.77 1.94 ;
      RECT 15.12 1.34 15.28 1.6 ;
      RECT 15.63 1.34 15.79 1.6 ;
      RECT 16.14 1.34 16.3 1.6 ;
      RECT 16.84 1.34 17 1.6 ;
      RECT 16.84 1.34 17 1.94 ;
      RECT 17.66 1.34 17.82 1.6 ;
      RECT 18.38 1.34 18.54 1.6 ;
      RECT 18.38 1.34 18.54 4.075 ;
      RECT 18.9 1.34 19.06 1.94 ;
      RECT 20.4 1.34 20.56 1.94 ;
      RECT 21.7 1.34 21.86 1.94 ;
      RECT 22.21 1.34 22.37 1.94 ;
      RECT 22.21 1.34 22.37 4.12 ;
      RECT 22.215 1.34 22.425 1.63 ;
      RECT 22.74 1.34 22.9 1.6 ;
      RECT 22.74 1.34 22.9 4.075 ;
      RECT 23.25 1.34 23.41 1.6 ;
      RECT 23.25 1.34 23.41 1.94 ;
      RECT 23.76 1.34 23.92 1.6 ;
      RECT 24.27 1.34 24.43 1.6 ;
      RECT 24.78 1.34 24.94 1.6 ;
      RECT 25.48 1.34 25.64 1.6 ;
      RECT 25.48 1.34 25.64 1.94 ;
      RECT 26.3 1.34 26.46 1.6 ;
      RECT 27.02 1.34 27.18 1.6 ;
      RECT 27.02 1.34 27.18 4.075 ;
      RECT 27.54 1.34 27.7 1.6 ;
      RECT 27.54 1.34 27.7 4.12 ;
      RECT 28.05 1.34 28.21 1.6 ;
      RECT 28.98 1.34 29.14 1.6 ;
      RECT 28.98 1.34 29.14 4.12 ;
      RECT 29.49 1.34 29.65 1.6 ;
      RECT 30.42 1.34 30.58 1.6 ;
      RECT 30.42 1.34 30.58 4.075 ;
      RECT 30.93 1.34 31.09 1.6 ;
      RECT 30.93 1.34 31.09 1.94 ;
      RECT 31.44 1.34 31.6 1.6 ;
      RECT 31.95 1.34 32.11 1.6 ;
      RECT 32.46 1.34 32.62 1.6 ;
      RECT 33.16 1.34 33.32 1.6 ;
      RECT 33.16 1.34 33.32 1.94 ;
      RECT 33.98 1.34 34.14 1.6 ;
      RECT 34.7 1.34 34.86 1.6 ;
      RECT 34.7 1.34 34.86 4.075 ;
      RECT 35.22 1.34 35.38 1.6 ;
      RECT 35.22 1.34 35.38 4.12 ;
      RECT 35.73 1.34 35.89 1.6 ;
      RECT 36.66 1.34 36.82 1.6 ;
      RECT 36.66 1.34 36.82 4.12 ;
      RECT 37.17 1.34 37.33 1.6 ;
      RECT 38.1 1.34 38.26 1.6 ;
      RECT 38.1 1.34 38.26 4.075 ;
      RECT 38.61 1.34 38.77 1.6 ;
      RECT 38.61 1.34 38.77 1.94 ;
      RECT 39.12 1.34 39.28 1.6 ;
      RECT 39.63 1.34 39.79 1.6 ;
      RECT 40.14 1.34 40.3 1.6 ;
      RECT 40.84 1.34 41 1.6 ;
      RECT 40.84 1.34 41 1.94 ;
      RECT 41.66 1.34 41.82 1.6 ;
      RECT 42.38 1.34 42.54 1.6 ;
      RECT 42.38 1.34 42.54 4.075 ;
      RECT 42.9 1.34 43.06 1.94 ;
      RECT 44.4 1.34 44.56 1.94 ;
      RECT 45.7 1.34 45.86 1.94 ;
      RECT 46.21 1.34 46.37 1.94 ;
      RECT 46.21 1.34 46.37 4.12 ;
      RECT 46.215 1.34 46.425 1.63 ;
      RECT 4.935 1.495 5.145 1.785 ;
      RECT 10.135 1.495 10.345 1.785 ;
      RECT 20.295 1.495 20.505 1.785 ;
      RECT 44.295 1.495 44.505 1.785 ;
      RECT 9.28 1.73 9.44 1.99 ;
      RECT 16.49 1.73 16.65 1.99 ;
      RECT 25.13 1.73 25.29 1.99 ;
      RECT 32.81 1.73 32.97 1.99 ;
      RECT 40.49 1.73 40.65 1.99 ;
      RECT 7.295 1.755 7.585 1.965 ;
      RECT 7.825 1.755 8.115 1.965 ;
      RECT 7.38 1.78 9.44 1.94 ;
      RECT 14.61 1.78 16.65 1.94 ;
      RECT 15.835 1.78 16.095 1.94 ;
      RECT 16.84 1.78 18.125 1.94 ;
      RECT 17.865 1.78 18.125 1.94 ;
      RECT 23.25 1.78 25.29 1.94 ;
      RECT 24.475 1.78 24.735 1.94 ;
      RECT 25.48 1.78 26.765 1.94 ;
      RECT 26.505 1.78 26.765 1.94 ;
      RECT 30.93 1.78 32.97 1.94 ;
      RECT 32.155 1.78 32.415 1.94 ;
      RECT 33.16 1.78 34.445 1.94 ;
      RECT 34.185 1.78 34.445 1.94 ;
      RECT 38.61 1.78 40.65 1.94 ;
      RECT 39.835 1.78 40.095 1.94 ;
      RECT 40.84 1.78 42.125 1.94 ;
      RECT 41.865 1.78 42.125 1.94 ;
      RECT 0.69 1.94 0.85 2.33 ;
      RECT 1.71 1.94 1.87 2.33 ;
      RECT 9.65 1.94 9.81 2.33 ;
      RECT 10.67 1.94 10.83 2.72 ;
      RECT 1.37 2.12 1.53 2.38 ;
      RECT 4 2.12 4.16 3.11 ;
      RECT 4.48 2.12 4.64 3.11 ;
      RECT 4.82 2.12 5.08 2.28 ;
      RECT 4.82 2.12 5.52 2.28 ;
      RECT 5.44 2.12 5.6 3.11 ;
      RECT 5.92 2.12 6.08 3.11 ;
      RECT 8.23 2.12 8.39 2.38 ;
      RECT 10.33 2.12 10.49 2.38 ;
      RECT 19.36 2.12 19.52 3.11 ;
      RECT 19.84 2.12 20 3.11 ;
      RECT 20.18 2.12 20.44 2.28 ;
      RECT 20.18 2.12 20.88 2.28 ;
      RECT 20.8 2.12 20.96 3.11 ;
      RECT 21.28 2.12 21.44 3.11 ;
      RECT 43.36 2.12 43.52 3.11 ;
      RECT 43.84 2.12 44 3.11 ;
      RECT 44.18 2.12 44.44 2.28 ;
      RECT 44.18 2.12 44.88 2.28 ;
      RECT 44.8 2.12 44.96 3.11 ;
      RECT 45.28 2.12 45.44 3.11 ;
      RECT 1.71 2.145 2.305 2.355 ;
      RECT 2.015 2.145 2.305 2.355 ;
      RECT 8.255 2.145 8.545 2.355 ;
      RECT 0.18 2.17 1.53 2.33 ;
      RECT 0.18 2.17 0.34 3.34 ;
      RECT 8.23 2.17 10.49 2.33 ;
      RECT 11.175 2.18 11.385 2.47 ;
      RECT 12.615 2.18 12.825 2.47 ;
      RECT 27.495 2.18 27.705 2.47 ;
      RECT 28.935 2.18 29.145 2.47 ;
      RECT 35.175 2.18 35.385 2.47 ;
      RECT 36.615 2.18 36.825 2.47 ;
      RECT 3.975 2.195 4.185 2.485 ;
      RECT 19.335 2.195 19.545 2.485 ;
      RECT 14.1 2.27 17.7 2.43 ;
      RECT 14.9 2.27 15.16 2.43 ;
      RECT 17.44 2.27 17.7 2.43 ;
      RECT 22.74 2.27 26.34 2.43 ;
      RECT 23.54 2.27 23.8 2.43 ;
      RECT 26.08 2.27 26.34 2.43 ;
      RECT 30.42 2.27 34.02 2.43 ;
      RECT 31.22 2.27 31.48 2.43 ;
      RECT 33.76 2.27 34.02 2.43 ;
      RECT 38.1 2.27 41.7 2.43 ;
      RECT 38.9 2.27 39.16 2.43 ;
      RECT 41.44 2.27 41.7 2.43 ;
      RECT 5.415 2.28 5.625 2.57 ;
      RECT 20.775 2.28 20.985 2.57 ;
      RECT 44.775 2.28 44.985 2.57 ;
      RECT 3.88 2.485 4.04 2.745 ;
      RECT 3.88 2.485 4.08 2.745 ;
      RECT 6 2.485 6.16 2.745 ;
      RECT 19.24 2.485 19.4 2.745 ;
      RECT 19.24 2.485 19.44 2.745 ;
      RECT 21.36 2.485 21.52 2.745 ;
      RECT 43.24 2.485 43.4 2.745 ;
      RECT 43.24 2.485 43.44 2.745 ;
      RECT 45.36 2.485 45.52 2.745 ;
      RECT 0.52 2.51 0.68 2.77 ;
      RECT 7.55 2.51 7.71 2.77 ;
      RECT 8.735 2.51 9.025 2.72 ;
      RECT 0.575 2.535 0.865 2.745 ;
      RECT 0.52 2.56 2.72 2.72 ;
      RECT 1.915 2.56 2.175 2.72 ;
      RECT 7.55 2.56 10.83 2.72 ;
      RECT 8.4 2.56 8.56 3.34 ;
      RECT 9.77 2.56 10.03 2.72 ;
      RECT 14.44 2.61 14.6 2.87 ;
      RECT 23.08 2.61 23.24 2.87 ;
      RECT 30.76 2.61 30.92 2.87 ;
      RECT 38.44 2.61 38.6 2.87 ;
      RECT 12.095 2.625 12.385 2.835 ;
      RECT 13.535 2.625 13.825 2.835 ;
      RECT 28.415 2.625 28.705 2.835 ;
      RECT 29.855 2.625 30.145 2.835 ;
      RECT 36.095 2.625 36.385 2.835 ;
      RECT 37.535 2.625 37.825 2.835 ;
      RECT 14.495 2.635 14.785 2.845 ;
      RECT 14.975 2.635 15.265 2.845 ;
      RECT 23.135 2.635 23.425 2.845 ;
      RECT 23.615 2.635 23.905 2.845 ;
      RECT 30.815 2.635 31.105 2.845 ;
      RECT 31.295 2.635 31.585 2.845 ;
      RECT 38.495 2.635 38.785 2.845 ;
      RECT 38.975 2.635 39.265 2.845 ;
      RECT 11.56 2.65 11.82 2.81 ;
      RECT 11.56 2.65 12.32 2.81 ;
      RECT 13 2.65 13.26 2.81 ;
      RECT 13 2.65 13.76 2.81 ;
      RECT 27.88 2.65 28.14 2.81 ;
      RECT 27.88 2.65 28.64 2.81 ;
      RECT 29.32 2.65 29.58 2.81 ;
      RECT 29.32 2.65 30.08 2.81 ;
      RECT 35.56 2.65 35.82 2.81 ;
      RECT 35.56 2.65 36.32 2.81 ;
      RECT 37 2.65 37.26 2.81 ;
      RECT 37 2.65 37.76 2.81 ;
      RECT 14.44 2.66 17.22 2.82 ;
      RECT 16.96 2.66 17.22 2.82 ;
      RECT 23.08 2.66 25.86 2.82 ;
      RECT 25.6 2.66 25.86 2.82 ;
      RECT 30.76 2.66 33.54 2.82 ;
      RECT 33.28 2.66 33.54 2.82 ;
      RECT 38.44 2.66 41.22 2.82 ;
      RECT 40.96 2.66 41.22 2.82 ;
      RECT 5.895 2.745 6.105 3.035 ;
      RECT 21.255 2.745 21.465 3.035 ;
      RECT 43.335 2.745 43.545 3.035 ;
      RECT 45.255 2.745 45.465 3.035 ;
      RECT 4.455 2.82 4.665 3.11 ;
      RECT 19.815 2.82 20.025 3.11 ;
      RECT 43.815 2.82 44.025 3.11 ;
      RECT 6.5 2.9 6.66 3.16 ;
      RECT 8.06 2.9 8.22 3.16 ;
      RECT 8.74 2.9 8.9 3.16 ;
      RECT 9.215 2.9 9.505 3.11 ;
      RECT 21.86 2.9 22.02 3.16 ;
      RECT 45.86 2.9 46.02 3.16 ;
      RECT 1.055 2.925 1.345 3.135 ;
      RECT 10.095 2.925 10.385 3.135 ;
      RECT 0.98 2.95 1.24 3.11 ;
      RECT 0.98 2.95 2.685 3.11 ;
      RECT 2.425 2.95 2.685 3.11 ;
      RECT 4.56 2.95 4.91 3.11 ;
      RECT 4.65 2.95 4.91 3.11 ;
      RECT 5.33 2.95 5.59 3.11 ;
      RECT 5.52 2.95 5.59 3.11 ;
      RECT 6.34 2.95 6.66 3.11 ;
      RECT 6.34 2.95 6.5 3.55 ;
      RECT 7.38 2.95 8.22 3.11 ;
      RECT 7.38 2.95 7.54 3.34 ;
      RECT 8.74 2.95 10.385 3.11 ;
      RECT 9.65 2.95 9.81 3.34 ;
      RECT 19.92 2.95 20.27 3.11 ;
      RECT 20.01 2.95 20.27 3.11 ;
      RECT 20.69 2.95 20.95 3.11 ;
      RECT 20.88 2.95 20.95 3.11 ;
      RECT 21.7 2.95 22.02 3.11 ;
      RECT 21.7 2.95 21.86 3.55 ;
      RECT 43.92 2.95 44.27 3.11 ;
      RECT 44.01 2.95 44.27 3.11 ;
      RECT 44.69 2.95 44.95 3.11 ;
      RECT 44.88 2.95 44.95 3.11 ;
      RECT 45.7 2.95 46.02 3.11 ;
      RECT 45.7 2.95 45.86 3.55 ;
      RECT 14.61 3.05 18.125 3.21 ;
      RECT 14.61 3.05 14.77 4.075 ;
      RECT 16.44 3.05 16.7 3.21 ;
      RECT 17.865 3.05 18.125 3.21 ;
      RECT 23.25 3.05 26.765 3.21 ;
      RECT 23.25 3.05 23.41 4.075 ;
      RECT 25.08 3.05 25.34 3.21 ;
      RECT 26.505 3.05 26.765 3.21 ;
      RECT 30.375 3.05 30.585 3.34 ;
      RECT 30.93 3.05 34.445 3.21 ;
      RECT 30.93 3.05 31.09 4.075 ;
      RECT 32.76 3.05 33.02 3.21 ;
      RECT 34.185 3.05 34.445 3.21 ;
      RECT 38.61 3.05 42.125 3.21 ;
      RECT 38.61 3.05 38.77 4.075 ;
      RECT 40.44 3.05 40.7 3.21 ;
      RECT 41.865 3.05 42.125 3.21 ;
      RECT 2.055 3.325 2.265 3.615 ;
      RECT 4.935 3.325 5.145 3.615 ;
      RECT 20.295 3.325 20.505 3.615 ;
      RECT 44.295 3.325 44.505 3.615 ;
      RECT 0.18 3.34 0.34 4.12 ;
      RECT 1.2 3.34 1.36 4.12 ;
      RECT 2.18 3.34 2.42 3.73 ;
      RECT 2.22 3.34 2.38 3.6 ;
      RECT 3.54 3.34 3.7 4.12 ;
      RECT 3.54 3.34 3.7 4.62 ;
      RECT 5.04 3.34 5.2 3.6 ;
      RECT 6.85 3.34 7.01 4.12 ;
      RECT 7.38 3.34 7.54 4.12 ;
      RECT 7.89 3.34 8.05 4.12 ;
      RECT 8.4 3.34 8.56 4.12 ;
      RECT 9.65 3.34 9.81 4.12 ;
      RECT 10.67 3.34 10.83 4.12 ;
      RECT 18.9 3.34 19.06 4.12 ;
      RECT 18.9 3.34 19.06 4.62 ;
      RECT 20.4 3.34 20.56 3.6 ;
      RECT 22.21 3.34 22.37 4.12 ;
      RECT 42.9 3.34 43.06 4.12 ;
      RECT 42.9 3.34 43.06 4.62 ;
      RECT 44.4 3.34 44.56 3.6 ;
      RECT 46.21 3.34 46.37 4.12 ;
      RECT 2.055 3.39 2.38 3.55 ;
      RECT 5.04 3.39 6.5 3.55 ;
      RECT 15.835 3.39 16.095 3.55 ;
      RECT 15.835 3.39 17 3.55 ;
      RECT 16.84 3.39 17 4.075 ;
      RECT 20.4 3.39 21.86 3.55 ;
      RECT 24.475 3.39 24.735 3.55 ;
      RECT 24.475 3.39 25.64 3.55 ;
      RECT 25.48 3.39 25.64 4.075 ;
      RECT 32.155 3.39 32.415 3.55 ;
      RECT 32.155 3.39 33.32 3.55 ;
      RECT 33.16 3.39 33.32 4.075 ;
      RECT 39.835 3.39 40.095 3.55 ;
      RECT 39.835 3.39 41 3.55 ;
      RECT 40.84 3.39 41 4.075 ;
      RECT 44.4 3.39 45.86 3.55 ;
      RECT 14.055 3.425 14.265 3.715 ;
      RECT 38.055 3.425 38.265 3.715 ;
      RECT 7.865 3.585 8.075 3.875 ;
      RECT 22.695 3.785 22.905 4.075 ;
      RECT 27.015 3.785 27.225 4.075 ;
      RECT 42.375 3.785 42.585 4.075 ;
      RECT 15.015 3.8 15.225 4.09 ;
      RECT 15.015 3.8 15.28 4.14 ;
      RECT 15.495 3.8 15.705 4.09 ;
      RECT 15.495 3.8 15.79 4.11 ;
      RECT 23.655 3.8 23.865 4.09 ;
      RECT 23.655 3.8 23.92 4.14 ;
      RECT 24.135 3.8 24.345 4.09 ;
      RECT 24.135 3.8 24.43 4.11 ;
      RECT 31.335 3.8 31.545 4.09 ;
      RECT 31.335 3.8 31.6 4.14 ;
      RECT 31.815 3.8 32.025 4.09 ;
      RECT 31.815 3.8 32.11 4.11 ;
      RECT 39.015 3.8 39.225 4.09 ;
      RECT 39.015 3.8 39.28 4.14 ;
      RECT 39.495 3.8 39.705 4.09 ;
      RECT 39.495 3.8 39.79 4.11 ;
      RECT 14.1 3.815 14.26 4.075 ;
      RECT 14.61 3.815 14.77 4.075 ;
      RECT 15.12 3.815 15.28 4.075 ;
      RECT 15.63 3.815 15.79 4.075 ;
      RECT 16.14 3.815 16.3 4.075 ;
      RECT 16.14 3.815 16.3 4.62 ;
      RECT 16.84 3.815 17 4.075 ;
      RECT 17.66 3.815 17.82 4.075 ;
      RECT 17.66 3.815 17.82 4.62 ;
      RECT 18.38 3.815 18.54 4.075 ;
      RECT 22.74 3.815 22.9 4.075 ;
      RECT 23.25 3.815 23.41 4.075 ;
      RECT 23.76 3.815 23.92 4.075 ;
      RECT 24.27 3.815 24.43 4.075 ;
      RECT 24.78 3.815 24.94 4.075 ;
      RECT 24.78 3.815 24.94 4.62 ;
      RECT 25.48 3.815 25.64 4.075 ;
      RECT 26.3 3.815 26.46 4.075 ;
      RECT 26.3 3.815 26.46 4.62 ;
      RECT 27.02 3.815 27.18 4.075 ;
      RECT 30.42 3.815 30.58 4.075 ;
      RECT 30.93 3.815 31.09 4.075 ;
      RECT 31.44 3.815 31.6 4.075 ;
      RECT 31.95 3.815 32.11 4.075 ;
      RECT 32.46 3.815 32.62 4.075 ;
      RECT 32.46 3.815 32.62 4.62 ;
      RECT 33.16 3.815 33.32 4.075 ;
      RECT 33.98 3.815 34.14 4.075 ;
      RECT 33.98 3.815 34.14 4.62 ;
      RECT 34.7 3.815 34.86 4.075 ;
      RECT 38.1 3.815 38.26 4.075 ;
      RECT 38.61 3.815 38.77 4.075 ;
      RECT 39.12 3.815 39.28 4.075 ;
      RECT 39.63 3.815 39.79 4.075 ;
      RECT 40.14 3.815 40.3 4.075 ;
      RECT 40.14 3.815 40.3 4.62 ;
      RECT 40.84 3.815 41 4.075 ;
      RECT 41.66 3.815 41.82 4.075 ;
      RECT 41.66 3.815 41.82 4.62 ;
      RECT 42.38 3.815 42.54 4.075 ;
      RECT 1.71 3.86 1.87 4.12 ;
      RECT 2.73 3.86 2.89 4.12 ;
      RECT 6.34 3.86 6.5 4.12 ;
      RECT 6.34 3.86 6.5 4.62 ;
      RECT 8.91 3.86 9.07 4.12 ;
      RECT 11.22 3.86 11.38 4.12 ;
      RECT 11.73 3.86 11.89 4.12 ;
      RECT 12.66 3.86 12.82 4.12 ;
      RECT 13.17 3.86 13.33 4.12 ;
      RECT 21.7 3.86 21.86 4.12 ;
      RECT 21.7 3.86 21.86 4.62 ;
      RECT 27.54 3.86 27.7 4.12 ;
      RECT 28.05 3.86 28.21 4.12 ;
      RECT 28.98 3.86 29.14 4.12 ;
      RECT 29.49 3.86 29.65 4.12 ;
      RECT 35.22 3.86 35.38 4.12 ;
      RECT 35.73 3.86 35.89 4.12 ;
      RECT 36.66 3.86 36.82 4.12 ;
      RECT 37.17 3.86 37.33 4.12 ;
      RECT 45.7 3.86 45.86 4.12 ;
      RECT 45.7 3.86 45.86 4.62 ;
      RECT 1.71 3.91 2.89 4.07 ;
      RECT 1.2 4.12 1.36 4.62 ;
      RECT 8.91 4.12 9.07 4.62 ;
      RECT 10.67 4.12 10.83 4.62 ;
      RECT 11.73 4.12 11.89 4.62 ;
      RECT 13.17 4.12 13.33 4.62 ;
      RECT 28.05 4.12 28.21 4.62 ;
      RECT 29.49 4.12 29.65 4.62 ;
      RECT 35.73 4.12 35.89 4.62 ;
      RECT 37.17 4.12 37.33 4.62 ;
    LAYER Metal2 ;
      RECT 2.06 0 2.26 2.395 ;
      RECT 6.86 0 7.06 1.63 ;
      RECT 7.82 0.065 8.02 0.355 ;
      RECT 7.82 0.065 8.02 0.985 ;
      RECT 7.82 0.695 8.02 0.985 ;
      RECT 13.58 0.905 13.78 1.195 ;
      RECT 13.58 0.905 13.78 2.875 ;
      RECT 19.34 0.905 19.54 1.195 ;
      RECT 19.34 0.905 19.54 2.485 ;
      RECT 46.22 0.905 46.42 1.195 ;
      RECT 46.22 0.905 46.42 1.63 ;
      RECT 22.22 1.115 22.42 1.84 ;
      RECT 15.02 1.31 15.22 1.6 ;
      RECT 15.02 1.31 15.22 4.09 ;
      RECT 15.5 1.31 15.7 1.6 ;
      RECT 15.5 1.31 15.7 4.09 ;
      RECT 15.5 1.31 15.7 4.975 ;
      RECT 23.66 1.31 23.86 1.6 ;
      RECT 23.66 1.31 23.86 4.09 ;
      RECT 24.14 1.31 24.34 1.6 ;
      RECT 24.14 1.31 24.34 3.295 ;
      RECT 24.14 1.31 24.34 4.09 ;
      RECT 31.34 1.31 31.54 1.6 ;
      RECT 31.34 1.31 31.54 4.09 ;
      RECT 31.82 1.31 32.02 1.6 ;
      RECT 31.82 1.31 32.02 4.09 ;
      RECT 31.82 1.31 32.02 4.975 ;
      RECT 39.02 1.31 39.22 1.6 ;
      RECT 39.02 1.31 39.22 4.09 ;
      RECT 39.5 1.31 39.7 1.6 ;
      RECT 39.5 1.31 39.7 2.875 ;
      RECT 39.5 1.31 39.7 4.09 ;
      RECT 1.1 1.325 1.3 1.615 ;
      RECT 1.1 1.325 1.3 3.175 ;
      RECT 3.98 1.325 4.18 1.615 ;
      RECT 3.98 1.325 4.18 2.485 ;
      RECT 22.22 1.325 22.42 1.615 ;
      RECT 6.86 1.34 7.06 1.63 ;
      RECT 22.22 1.34 22.42 1.63 ;
      RECT 46.22 1.34 46.42 1.63 ;
      RECT 4.94 1.495 5.14 1.785 ;
      RECT 4.94 1.495 5.14 3.615 ;
      RECT 10.14 1.495 10.34 1.785 ;
      RECT 10.14 1.495 10.34 3.175 ;
      RECT 20.3 1.495 20.5 1.785 ;
      RECT 20.3 1.495 20.5 3.615 ;
      RECT 44.3 1.495 44.5 1.785 ;
      RECT 44.3 1.495 44.5 3.615 ;
      RECT 7.34 1.715 7.54 2.005 ;
      RECT 7.34 1.715 7.54 4.975 ;
      RECT 7.87 1.715 8.07 2.005 ;
      RECT 7.87 1.715 8.07 3.875 ;
      RECT 2.06 2.105 2.26 2.395 ;
      RECT 2.06 2.105 2.26 3.615 ;
      RECT 8.3 2.105 8.5 2.395 ;
      RECT 8.3 2.105 8.5 4.975 ;
      RECT 11.18 2.18 11.38 2.47 ;
      RECT 11.18 2.18 11.38 4.555 ;
      RECT 12.62 2.18 12.82 2.47 ;
      RECT 12.62 2.18 12.82 3.715 ;
      RECT 27.5 2.18 27.7 2.47 ;
      RECT 27.5 2.18 27.7 3.715 ;
      RECT 28.94 2.18 29.14 2.47 ;
      RECT 28.94 2.18 29.14 3.295 ;
      RECT 35.18 2.18 35.38 2.47 ;
      RECT 35.18 2.18 35.38 4.975 ;
      RECT 36.62 2.18 36.82 2.47 ;
      RECT 36.62 2.18 36.82 3.715 ;
      RECT 3.98 2.195 4.18 2.485 ;
      RECT 19.34 2.195 19.54 2.485 ;
      RECT 44.78 2.215 44.98 2.94 ;
      RECT 5.42 2.28 5.62 2.57 ;
      RECT 5.42 2.28 5.62 4.975 ;
      RECT 20.78 2.28 20.98 2.57 ;
      RECT 20.78 2.28 20.98 3.295 ;
      RECT 44.78 2.28 44.98 2.57 ;
      RECT 23.18 2.375 23.38 3.095 ;
      RECT 8.78 2.47 8.98 2.76 ;
      RECT 8.78 2.47 8.98 3.295 ;
      RECT 0.62 2.495 0.82 2.785 ;
      RECT 0.62 2.495 0.82 4.975 ;
      RECT 12.14 2.585 12.34 2.875 ;
      RECT 12.14 2.585 12.34 5.04 ;
      RECT 13.58 2.585 13.78 2.875 ;
      RECT 23.18 2.585 23.38 2.875 ;
      RECT 28.46 2.585 28.66 2.875 ;
      RECT 28.46 2.585 28.66 5.04 ;
      RECT 29.9 2.585 30.1 2.875 ;
      RECT 29.9 2.585 30.1 5.04 ;
      RECT 36.14 2.585 36.34 2.875 ;
      RECT 36.14 2.585 36.34 5.04 ;
      RECT 37.58 2.585 37.78 2.875 ;
      RECT 37.58 2.585 37.78 5.04 ;
      RECT 39.5 2.585 39.7 2.875 ;
      RECT 44.78 2.585 44.98 2.875 ;
      RECT 14.54 2.595 14.74 2.885 ;
      RECT 14.54 2.595 14.74 4.555 ;
      RECT 15.02 2.595 15.22 2.885 ;
      RECT 23.18 2.595 23.38 2.885 ;
      RECT 23.66 2.595 23.86 2.885 ;
      RECT 30.86 2.595 31.06 2.885 ;
      RECT 30.86 2.595 31.06 3.715 ;
      RECT 31.34 2.595 31.54 2.885 ;
      RECT 38.54 2.595 38.74 2.885 ;
      RECT 38.54 2.595 38.74 4.975 ;
      RECT 39.02 2.595 39.22 2.885 ;
      RECT 5.9 2.745 6.1 3.035 ;
      RECT 5.9 2.745 6.1 4.135 ;
      RECT 21.26 2.745 21.46 3.035 ;
      RECT 21.26 2.745 21.46 4.135 ;
      RECT 43.34 2.745 43.54 3.035 ;
      RECT 43.34 2.745 43.54 4.555 ;
      RECT 45.26 2.745 45.46 3.035 ;
      RECT 45.26 2.745 45.46 4.135 ;
      RECT 30.38 2.81 30.58 3.535 ;
      RECT 4.46 2.82 4.66 3.11 ;
      RECT 4.46 2.82 4.66 4.555 ;
      RECT 19.82 2.82 20.02 3.11 ;
      RECT 19.82 2.82 20.02 4.555 ;
      RECT 43.82 2.82 44.02 3.11 ;
      RECT 43.82 2.82 44.02 4.975 ;
      RECT 9.26 2.86 9.46 3.15 ;
      RECT 9.26 2.86 9.46 4.555 ;
      RECT 1.1 2.885 1.3 3.175 ;
      RECT 10.14 2.885 10.34 3.175 ;
      RECT 8.78 3.005 8.98 3.295 ;
      RECT 20.78 3.005 20.98 3.295 ;
      RECT 24.14 3.005 24.34 3.295 ;
      RECT 28.94 3.005 29.14 3.295 ;
      RECT 30.38 3.005 30.58 3.295 ;
      RECT 30.38 3.05 30.58 3.34 ;
      RECT 14.06 3.21 14.26 3.93 ;
      RECT 38.06 3.21 38.26 3.93 ;
      RECT 2.06 3.325 2.26 3.615 ;
      RECT 4.94 3.325 5.14 3.615 ;
      RECT 20.3 3.325 20.5 3.615 ;
      RECT 44.3 3.325 44.5 3.615 ;
      RECT 12.62 3.425 12.82 3.715 ;
      RECT 14.06 3.425 14.26 3.715 ;
      RECT 27.5 3.425 27.7 3.715 ;
      RECT 30.86 3.425 31.06 3.715 ;
      RECT 36.62 3.425 36.82 3.715 ;
      RECT 38.06 3.425 38.26 3.715 ;
      RECT 7.87 3.585 8.07 3.875 ;
      RECT 22.7 3.785 22.9 4.075 ;
      RECT 22.7 3.785 22.9 4.975 ;
      RECT 27.02 3.785 27.22 4.075 ;
      RECT 27.02 3.785 27.22 4.555 ;
      RECT 42.38 3.785 42.58 4.075 ;
      RECT 42.38 3.785 42.58 4.975 ;
      RECT 15.02 3.8 15.22 4.09 ;
      RECT 15.5 3.8 15.7 4.09 ;
      RECT 23.66 3.8 23.86 4.09 ;
      RECT 24.14 3.8 24.34 4.09 ;
      RECT 31.34 3.8 31.54 4.09 ;
      RECT 31.82 3.8 32.02 4.09 ;
      RECT 39.02 3.8 39.22 4.09 ;
      RECT 39.5 3.8 39.7 4.09 ;
      RECT 5.9 3.845 6.1 4.135 ;
      RECT 12.14 3.845 12.34 4.135 ;
      RECT 21.26 3.845 21.46 4.135 ;
      RECT 29.9 3.845 30.1 4.135 ;
      RECT 36.14 3.845 36.34 4.135 ;
      RECT 45.26 3.845 45.46 4.135 ;
      RECT 21.74 4.255 21.94 4.975 ;
      RECT 4.46 4.265 4.66 4.555 ;
      RECT 9.26 4.265 9.46 4.555 ;
      RECT 11.18 4.265 11.38 4.555 ;
      RECT 14.54 4.265 14.74 4.555 ;
      RECT 19.82 4.265 20.02 4.555 ;
      RECT 27.02 4.265 27.22 4.555 ;
      RECT 28.46 4.265 28.66 4.555 ;
      RECT 43.34 4.265 43.54 4.555 ;
      RECT 21.74 4.475 21.94 4.765 ;
      RECT 0.62 4.685 0.82 4.975 ;
      RECT 5.42 4.685 5.62 4.975 ;
      RECT 7.34 4.685 7.54 4.975 ;
      RECT 8.3 4.685 8.5 4.975 ;
      RECT 15.5 4.685 15.7 4.975 ;
      RECT 21.74 4.685 21.94 4.975 ;
      RECT 22.7 4.685 22.9 4.975 ;
      RECT 31.82 4.685 32.02 4.975 ;
      RECT 35.18 4.685 35.38 4.975 ;
      RECT 38.54 4.685 38.74 4.975 ;
      RECT 42.38 4.685 42.58 4.975 ;
      RECT 43.82 4.685 44.02 4.975 ;
    LAYER Metal3 ;
      RECT 7.56 0.11 8.28 0.31 ;
      RECT 7.775 0.11 8.065 0.31 ;
      RECT 0 0.95 19.585 1.15 ;
      RECT 13.535 0.95 13.825 1.15 ;
      RECT 19.295 0.95 19.585 1.15 ;
      RECT 45.835 0.95 46.56 1.15 ;
      RECT 0 1.37 4.225 1.57 ;
      RECT 1.055 1.37 1.345 1.57 ;
      RECT 3.935 1.37 4.225 1.57 ;
      RECT 22.175 1.37 22.465 1.57 ;
      RECT 22.175 1.37 46.56 1.57 ;
      RECT 23.135 2.63 23.425 2.83 ;
      RECT 23.135 2.63 45.025 2.83 ;
      RECT 39.455 2.63 39.745 2.83 ;
      RECT 44.735 2.63 45.025 2.83 ;
      RECT 8.735 3.05 9.025 3.25 ;
      RECT 8.735 3.05 24.385 3.25 ;
      RECT 20.735 3.05 21.025 3.25 ;
      RECT 24.095 3.05 24.385 3.25 ;
      RECT 28.895 3.05 29.185 3.25 ;
      RECT 28.895 3.05 30.625 3.25 ;
      RECT 30.335 3.05 30.625 3.25 ;
      RECT 12.575 3.47 12.865 3.67 ;
      RECT 12.575 3.47 14.305 3.67 ;
      RECT 14.015 3.47 14.305 3.67 ;
      RECT 27.455 3.47 27.745 3.67 ;
      RECT 27.455 3.47 31.105 3.67 ;
      RECT 30.815 3.47 31.105 3.67 ;
      RECT 36.575 3.47 36.865 3.67 ;
      RECT 36.575 3.47 38.305 3.67 ;
      RECT 38.015 3.47 38.305 3.67 ;
      RECT 5.855 3.89 6.145 4.09 ;
      RECT 5.855 3.89 12.385 4.09 ;
      RECT 12.095 3.89 12.385 4.09 ;
      RECT 21.215 3.89 21.505 4.09 ;
      RECT 21.215 3.89 30.145 4.09 ;
      RECT 29.855 3.89 30.145 4.09 ;
      RECT 36.095 3.89 36.385 4.09 ;
      RECT 36.095 3.89 45.505 4.09 ;
      RECT 45.215 3.89 45.505 4.09 ;
      RECT 4.415 4.31 4.705 4.51 ;
      RECT 4.415 4.31 9.505 4.51 ;
      RECT 9.215 4.31 9.505 4.51 ;
      RECT 11.135 4.31 11.425 4.51 ;
      RECT 11.135 4.31 14.785 4.51 ;
      RECT 14.495 4.31 14.785 4.51 ;
      RECT 19.775 4.31 20.065 4.51 ;
      RECT 19.775 4.31 27.265 4.51 ;
      RECT 26.975 4.31 27.265 4.51 ;
      RECT 28.415 4.31 28.705 4.51 ;
      RECT 28.415 4.31 43.585 4.51 ;
      RECT 43.295 4.31 43.585 4.51 ;
      RECT 0.575 4.73 0.865 4.93 ;
      RECT 0.575 4.73 7.585 4.93 ;
      RECT 5.375 4.73 5.665 4.93 ;
      RECT 7.295 4.73 7.585 4.93 ;
      RECT 8.255 4.73 8.545 4.93 ;
      RECT 8.255 4.73 15.745 4.93 ;
      RECT 15.455 4.73 15.745 4.93 ;
      RECT 21.48 4.73 22.2 4.93 ;
      RECT 21.695 4.73 21.985 4.93 ;
      RECT 22.655 4.73 22.945 4.93 ;
      RECT 22.655 4.73 32.065 4.93 ;
      RECT 31.775 4.73 32.065 4.93 ;
      RECT 35.135 4.73 35.425 4.93 ;
      RECT 35.135 4.73 38.785 4.93 ;
      RECT 38.495 4.73 38.785 4.93 ;
      RECT 42.335 4.73 42.625 4.93 ;
      RECT 42.335 4.73 44.065 4.93 ;
      RECT 43.775 4.73 44.065 4.93 ;
  END
END jimco_c52_slice

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_tedl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_tedl_1 0 0 ;
  SIZE 40.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.7 1.735 26.2 1.945 ;
        RECT 25.965 1.76 26.225 1.92 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.18 1.735 4.645 1.945 ;
        RECT 4.155 1.76 4.415 1.92 ;
        RECT 5.205 1.42 5.465 1.58 ;
        RECT 4.965 1.42 5.415 1.58 ;
        RECT 4.715 1.42 5.125 1.58 ;
        RECT 4.46 1.42 4.875 1.58 ;
        RECT 4.46 1.42 4.62 1.92 ;
        RECT 4.62 1.58 4.645 1.735 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.585 0.335 0.845 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 0.15 3.095 0.65 3.305 ;
        RECT 0.175 2.44 0.625 2.6 ;
        RECT 0.465 2.1 0.625 2.6 ;
        RECT 0.465 2.1 0.88 2.26 ;
        RECT 0.72 2.1 1.095 2.26 ;
        RECT 0.935 2.1 1.35 2.26 ;
        RECT 1.14 2.1 1.4 2.26 ;
        RECT 0.175 0.74 0.335 1.24 ;
        RECT 0.175 1.08 0.335 1.58 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 0.175 1.76 0.625 1.92 ;
        RECT 0.465 1.76 0.625 2.26 ;
        RECT 0.335 2.27 0.465 2.44 ;
    END
  END Q
  PIN ERROR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.68 0.5 21.84 0.76 ;
        RECT 21.68 2.27 21.84 3.21 ;
        RECT 21.37 2.755 21.865 2.965 ;
        RECT 21.395 2.44 21.84 2.6 ;
        RECT 21.18 2.44 21.555 2.6 ;
        RECT 20.925 2.44 21.34 2.6 ;
        RECT 20.71 2.44 21.085 2.6 ;
        RECT 20.455 2.44 20.87 2.6 ;
        RECT 20.405 2.44 20.665 2.6 ;
        RECT 21.395 0.74 21.84 0.9 ;
        RECT 21.395 0.74 21.555 1.24 ;
        RECT 21.395 1.08 21.555 1.58 ;
        RECT 21.395 1.42 21.555 1.92 ;
        RECT 21.395 1.76 21.555 2.26 ;
        RECT 21.395 2.1 21.84 2.26 ;
        RECT 21.68 2.1 22.095 2.26 ;
        RECT 21.935 2.1 22.095 2.6 ;
        RECT 21.935 2.44 22.095 2.94 ;
        RECT 21.68 2.78 22.095 2.94 ;
        RECT 21.68 2.26 21.935 2.27 ;
        RECT 21.84 2.27 21.935 2.755 ;
        RECT 21.37 2.6 21.68 2.755 ;
        RECT 21.865 2.755 21.935 2.78 ;
    END
  END ERROR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 2.99 1.095 3.25 ;
        RECT 4.965 2.27 5.125 3.21 ;
        RECT 6.055 2.27 6.215 3.21 ;
        RECT 7.145 2.27 7.305 3.21 ;
        RECT 8.235 2.27 8.395 3.21 ;
        RECT 9.325 2.27 9.485 3.21 ;
        RECT 10.415 2.27 10.575 3.21 ;
        RECT 11.505 2.27 11.665 3.21 ;
        RECT 12.595 2.27 12.755 3.21 ;
        RECT 13.685 2.27 13.845 3.21 ;
        RECT 14.775 2.27 14.935 3.21 ;
        RECT 15.865 2.27 16.025 3.21 ;
        RECT 16.955 2.27 17.115 3.21 ;
        RECT 20.925 3.02 21.085 3.28 ;
        RECT 23.455 3.02 23.615 3.28 ;
        RECT 26.405 2.27 26.565 3.21 ;
        RECT 28.41 2.27 28.57 3.21 ;
        RECT 32.74 2.27 32.9 3.21 ;
        RECT 34.675 2.27 34.835 3.21 ;
        RECT 35.965 2.27 36.125 3.21 ;
        RECT 37.255 2.27 37.415 3.21 ;
        RECT 38.545 2.27 38.705 3.21 ;
        RECT 39.835 2.27 39.995 3.21 ;
        RECT 0 3.56 40.32 4 ;
        RECT 0.935 3.12 1.095 3.86 ;
        RECT 4.965 3.12 5.125 3.86 ;
        RECT 6.055 3.12 6.215 3.86 ;
        RECT 7.145 3.12 7.305 3.86 ;
        RECT 8.235 3.12 8.395 3.86 ;
        RECT 9.325 3.12 9.485 3.86 ;
        RECT 10.415 3.12 10.575 3.86 ;
        RECT 11.505 3.12 11.665 3.86 ;
        RECT 12.595 3.12 12.755 3.86 ;
        RECT 13.685 3.12 13.845 3.86 ;
        RECT 14.775 3.12 14.935 3.86 ;
        RECT 15.865 3.12 16.025 3.86 ;
        RECT 16.955 3.12 17.115 3.86 ;
        RECT 20.925 3.12 21.085 3.86 ;
        RECT 23.455 3.12 23.615 3.86 ;
        RECT 26.405 3.12 26.565 3.86 ;
        RECT 28.41 3.12 28.57 3.86 ;
        RECT 32.74 3.12 32.9 3.86 ;
        RECT 34.675 3.12 34.835 3.86 ;
        RECT 35.965 3.12 36.125 3.86 ;
        RECT 37.255 3.12 37.415 3.86 ;
        RECT 38.545 3.12 38.705 3.86 ;
        RECT 39.835 3.12 39.995 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 0.5 1.095 0.76 ;
        RECT 4.965 0.585 5.125 0.845 ;
        RECT 6.055 0.585 6.215 0.845 ;
        RECT 7.145 0.585 7.305 0.845 ;
        RECT 8.235 0.585 8.395 0.845 ;
        RECT 9.325 0.585 9.485 0.845 ;
        RECT 10.415 0.585 10.575 0.845 ;
        RECT 11.505 0.585 11.665 0.845 ;
        RECT 12.595 0.585 12.755 0.845 ;
        RECT 13.685 0.585 13.845 0.845 ;
        RECT 14.775 0.585 14.935 0.845 ;
        RECT 15.865 0.585 16.025 0.845 ;
        RECT 16.955 0.585 17.115 0.845 ;
        RECT 20.925 0.5 21.085 0.76 ;
        RECT 23.455 0.6 23.615 0.86 ;
        RECT 26.405 0.585 26.565 0.845 ;
        RECT 30.605 0.585 30.765 0.845 ;
        RECT 33.385 0.585 33.545 0.845 ;
        RECT 34.675 0.585 34.835 0.845 ;
        RECT 35.965 0.585 36.125 0.845 ;
        RECT 37.255 0.585 37.415 0.845 ;
        RECT 38.545 0.585 38.705 0.845 ;
        RECT 39.835 0.585 39.995 0.845 ;
        RECT 0 -0.22 40.32 0.22 ;
        RECT 0.935 -0.08 1.095 0.56 ;
        RECT 20.925 -0.08 21.085 0.56 ;
        RECT 4.965 0.4 5.125 0.9 ;
        RECT 4.965 -0.08 5.125 0.56 ;
        RECT 6.055 0.4 6.215 0.9 ;
        RECT 6.055 -0.08 6.215 0.56 ;
        RECT 7.145 0.4 7.305 0.9 ;
        RECT 7.145 -0.08 7.305 0.56 ;
        RECT 8.235 0.4 8.395 0.9 ;
        RECT 8.235 -0.08 8.395 0.56 ;
        RECT 9.325 0.4 9.485 0.9 ;
        RECT 9.325 -0.08 9.485 0.56 ;
        RECT 10.415 0.4 10.575 0.9 ;
        RECT 10.415 -0.08 10.575 0.56 ;
        RECT 11.505 0.4 11.665 0.9 ;
        RECT 11.505 -0.08 11.665 0.56 ;
        RECT 12.595 0.4 12.755 0.9 ;
        RECT 12.595 -0.08 12.755 0.56 ;
        RECT 13.685 0.4 13.845 0.9 ;
        RECT 13.685 -0.08 13.845 0.56 ;
        RECT 14.775 0.4 14.935 0.9 ;
        RECT 14.775 -0.08 14.935 0.56 ;
        RECT 15.865 0.4 16.025 0.9 ;
        RECT 15.865 -0.08 16.025 0.56 ;
        RECT 16.955 0.4 17.115 0.9 ;
        RECT 16.955 -0.08 17.115 0.56 ;
        RECT 23.455 0.4 23.615 0.9 ;
        RECT 23.455 -0.08 23.615 0.56 ;
        RECT 26.405 0.4 26.565 0.9 ;
        RECT 26.405 -0.08 26.565 0.56 ;
        RECT 34.675 0.4 34.835 0.9 ;
        RECT 34.675 -0.08 34.835 0.56 ;
        RECT 35.965 0.4 36.125 0.9 ;
        RECT 35.965 -0.08 36.125 0.56 ;
        RECT 37.255 0.4 37.415 0.9 ;
        RECT 37.255 -0.08 37.415 0.56 ;
        RECT 38.545 0.4 38.705 0.9 ;
        RECT 38.545 -0.08 38.705 0.56 ;
        RECT 39.835 0.4 39.995 0.9 ;
        RECT 39.835 -0.08 39.995 0.56 ;
        RECT 30.605 0.74 31.055 0.9 ;
        RECT 30.895 0.4 31.055 0.9 ;
        RECT 30.895 -0.08 31.055 0.56 ;
        RECT 33.385 0.74 33.8 0.9 ;
        RECT 33.64 0.4 33.8 0.9 ;
        RECT 33.64 -0.08 33.8 0.56 ;
        RECT 30.765 0.585 30.895 0.74 ;
        RECT 33.545 0.585 33.64 0.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.115 0.5 2.275 0.76 ;
      RECT 3.26 0.5 3.42 0.76 ;
      RECT 3.95 0.585 4.11 0.845 ;
      RECT 5.545 0.585 5.705 0.845 ;
      RECT 6.635 0.585 6.795 0.845 ;
      RECT 7.725 0.585 7.885 0.845 ;
      RECT 8.815 0.585 8.975 0.845 ;
      RECT 9.905 0.585 10.065 0.845 ;
      RECT 10.995 0.585 11.155 0.845 ;
      RECT 12.085 0.585 12.245 0.845 ;
      RECT 13.175 0.585 13.335 0.845 ;
      RECT 14.265 0.585 14.425 0.845 ;
      RECT 15.355 0.585 15.515 0.845 ;
      RECT 16.445 0.585 16.605 0.845 ;
      RECT 17.535 0.585 17.695 0.845 ;
      RECT 18.55 0.5 18.71 0.76 ;
      RECT 19.305 0.5 19.465 0.76 ;
      RECT 22.195 0.6 22.355 0.86 ;
      RECT 24.715 0.6 24.875 0.86 ;
      RECT 25.725 0.585 25.885 0.845 ;
      RECT 27.085 0.585 27.245 0.845 ;
      RECT 31.995 0.585 32.155 0.845 ;
      RECT 34.095 0.585 34.255 0.845 ;
      RECT 35.385 0.585 35.545 0.845 ;
      RECT 36.675 0.585 36.835 0.845 ;
      RECT 37.965 0.585 38.125 0.845 ;
      RECT 39.255 0.585 39.415 0.845 ;
      RECT 1.725 2.99 1.885 3.25 ;
      RECT 2.54 2.27 2.7 3.21 ;
      RECT 3.26 2.99 3.42 3.25 ;
      RECT 3.95 2.99 4.11 3.25 ;
      RECT 5.545 2.27 5.705 3.21 ;
      RECT 6.635 2.27 6.795 3.21 ;
      RECT 7.725 2.27 7.885 3.21 ;
      RECT 8.815 2.27 8.975 3.21 ;
      RECT 9.905 2.27 10.065 3.21 ;
      RECT 10.995 2.27 11.155 3.21 ;
      RECT 12.085 2.27 12.245 3.21 ;
      RECT 13.175 2.27 13.335 3.21 ;
      RECT 14.265 2.27 14.425 3.21 ;
      RECT 15.355 2.27 15.515 3.21 ;
      RECT 16.445 2.27 16.605 3.21 ;
      RECT 17.535 2.27 17.695 3.21 ;
      RECT 18.55 3.02 18.71 3.28 ;
      RECT 19.305 3.02 19.465 3.28 ;
      RECT 22.575 3.02 22.735 3.28 ;
      RECT 25.725 2.27 25.885 3.21 ;
      RECT 27.085 2.27 27.245 3.21 ;
      RECT 27.8 2.27 27.96 3.21 ;
      RECT 29.12 2.27 29.28 3.21 ;
      RECT 29.83 2.27 29.99 3.21 ;
      RECT 30.54 2.27 30.7 3.21 ;
      RECT 31.25 2.27 31.41 3.21 ;
      RECT 31.995 2.27 32.155 3.21 ;
      RECT 33.385 2.27 33.545 3.21 ;
      RECT 34.095 2.27 34.255 3.21 ;
      RECT 35.385 2.27 35.545 3.21 ;
      RECT 36.675 2.27 36.835 3.21 ;
      RECT 37.965 2.27 38.125 3.21 ;
      RECT 39.255 2.27 39.415 3.21 ;
      RECT 19.09 3.12 19.465 3.28 ;
      RECT 19.09 2.78 19.25 3.28 ;
      RECT 19.09 2.44 19.25 2.94 ;
      RECT 19.09 2.1 19.25 2.6 ;
      RECT 19.09 1.76 19.25 2.26 ;
      RECT 19.09 1.42 19.25 1.92 ;
      RECT 19.09 1.08 19.25 1.58 ;
      RECT 19.09 0.74 19.25 1.24 ;
      RECT 19.09 0.4 19.25 0.9 ;
      RECT 19.09 0.4 19.465 0.56 ;
      RECT 15.355 0.74 15.515 1.24 ;
      RECT 15.355 1.08 15.77 1.24 ;
      RECT 15.61 1.08 15.77 1.58 ;
      RECT 15.56 1.42 15.82 1.58 ;
      RECT 15.355 2.1 15.515 2.6 ;
      RECT 15.355 1.76 15.515 2.26 ;
      RECT 15.355 1.76 15.77 1.92 ;
      RECT 15.61 1.42 15.77 1.92 ;
      RECT 14.265 0.74 14.425 1.24 ;
      RECT 14.265 1.08 14.68 1.24 ;
      RECT 14.52 1.08 14.68 1.58 ;
      RECT 14.47 1.42 14.73 1.58 ;
      RECT 14.265 2.1 14.425 2.6 ;
      RECT 14.265 1.76 14.425 2.26 ;
      RECT 14.265 1.76 14.68 1.92 ;
      RECT 14.52 1.42 14.68 1.92 ;
      RECT 13.175 0.74 13.335 1.24 ;
      RECT 13.175 1.08 13.59 1.24 ;
      RECT 13.43 1.08 13.59 1.58 ;
      RECT 13.38 1.42 13.64 1.58 ;
      RECT 13.175 2.1 13.335 2.6 ;
      RECT 13.175 1.76 13.335 2.26 ;
      RECT 13.175 1.76 13.59 1.92 ;
      RECT 13.43 1.42 13.59 1.92 ;
      RECT 12.085 0.74 12.245 1.24 ;
      RECT 12.085 1.08 12.5 1.24 ;
      RECT 12.34 1.08 12.5 1.58 ;
      RECT 12.29 1.42 12.55 1.58 ;
      RECT 12.085 2.1 12.245 2.6 ;
      RECT 12.085 1.76 12.245 2.26 ;
      RECT 12.085 1.76 12.5 1.92 ;
      RECT 12.34 1.42 12.5 1.92 ;
      RECT 10.995 0.74 11.155 1.24 ;
      RECT 10.995 1.08 11.41 1.24 ;
      RECT 11.25 1.08 11.41 1.58 ;
      RECT 11.2 1.42 11.46 1.58 ;
      RECT 10.995 2.1 11.155 2.6 ;
      RECT 10.995 1.76 11.155 2.26 ;
      RECT 10.995 1.76 11.41 1.92 ;
      RECT 11.25 1.42 11.41 1.92 ;
      RECT 9.905 0.74 10.065 1.24 ;
      RECT 9.905 1.08 10.32 1.24 ;
      RECT 10.16 1.08 10.32 1.58 ;
      RECT 10.11 1.42 10.37 1.58 ;
      RECT 9.905 2.1 10.065 2.6 ;
      RECT 9.905 1.76 10.065 2.26 ;
      RECT 9.905 1.76 10.32 1.92 ;
      RECT 10.16 1.42 10.32 1.92 ;
      RECT 8.815 0.74 8.975 1.24 ;
      RECT 8.815 1.08 9.23 1.24 ;
      RECT 9.07 1.08 9.23 1.58 ;
      RECT 9.02 1.42 9.28 1.58 ;
      RECT 8.815 2.1 8.975 2.6 ;
      RECT 8.815 1.76 8.975 2.26 ;
      RECT 8.815 1.76 9.23 1.92 ;
      RECT 9.07 1.42 9.23 1.92 ;
      RECT 7.725 0.74 7.885 1.24 ;
      RECT 7.725 1.08 8.14 1.24 ;
      RECT 7.98 1.08 8.14 1.58 ;
      RECT 7.93 1.42 8.19 1.58 ;
      RECT 7.725 2.1 7.885 2.6 ;
      RECT 7.725 1.76 7.885 2.26 ;
      RECT 7.725 1.76 8.14 1.92 ;
      RECT 7.98 1.42 8.14 1.92 ;
      RECT 6.635 2.1 6.795 2.6 ;
      RECT 6.635 1.76 6.795 2.26 ;
      RECT 6.635 1.76 7.05 1.92 ;
      RECT 6.84 1.76 7.1 1.92 ;
      RECT 6.635 0.74 6.795 1.24 ;
      RECT 6.635 1.08 6.795 1.58 ;
      RECT 6.635 1.42 7.05 1.58 ;
      RECT 6.89 1.42 7.05 1.92 ;
      RECT 39.055 2.44 39.415 2.6 ;
      RECT 39.055 2.1 39.215 2.6 ;
      RECT 39.055 1.76 39.215 2.26 ;
      RECT 39.005 1.76 39.265 1.92 ;
      RECT 39.055 0.74 39.415 0.9 ;
      RECT 39.055 0.74 39.215 1.24 ;
      RECT 39.055 1.08 39.215 1.58 ;
      RECT 39.005 1.42 39.265 1.58 ;
      RECT 37.765 0.74 38.125 0.9 ;
      RECT 37.765 0.74 37.925 1.24 ;
      RECT 37.51 1.08 37.925 1.24 ;
      RECT 37.51 1.08 37.67 1.58 ;
      RECT 37.255 1.42 37.67 1.58 ;
      RECT 37.205 1.42 37.465 1.58 ;
      RECT 37.765 2.44 38.125 2.6 ;
      RECT 37.765 2.1 37.925 2.6 ;
      RECT 37.765 1.76 37.925 2.26 ;
      RECT 37.765 1.42 37.925 1.92 ;
      RECT 37.51 1.42 37.925 1.58 ;
      RECT 36.475 0.74 36.835 0.9 ;
      RECT 36.475 0.74 36.635 1.24 ;
      RECT 36.22 1.08 36.635 1.24 ;
      RECT 36.22 1.08 36.38 1.58 ;
      RECT 35.965 1.42 36.38 1.58 ;
      RECT 35.915 1.42 36.175 1.58 ;
      RECT 36.475 2.44 36.835 2.6 ;
      RECT 36.475 2.1 36.635 2.6 ;
      RECT 36.475 1.76 36.635 2.26 ;
      RECT 36.475 1.42 36.635 1.92 ;
      RECT 36.22 1.42 36.635 1.58 ;
      RECT 1.405 3.12 1.885 3.28 ;
      RECT 1.34 3.095 1.63 3.305 ;
    LAYER Metal2 ;
      RECT 1.385 3.055 1.585 3.345 ;
      RECT 1.385 2.76 1.585 3.3 ;
      RECT 1.385 2.42 1.585 2.96 ;
      RECT 1.385 2.08 1.585 2.62 ;
      RECT 1.385 1.74 1.585 2.28 ;
      RECT 1.385 1.4 1.585 1.94 ;
      RECT 1.385 1.06 1.585 1.6 ;
      RECT 1.385 0.72 1.585 1.26 ;
    LAYER Metal1 ;
      RECT 1.34 0.715 1.63 0.925 ;
    LAYER Metal2 ;
      RECT 1.385 0.675 1.585 0.965 ;
    LAYER Metal1 ;
      RECT 1.405 0.74 1.885 0.9 ;
      RECT 1.725 0.4 1.885 0.9 ;
      RECT 1.725 0.4 2.14 0.56 ;
      RECT 1.98 0.4 2.275 0.56 ;
      RECT 3.885 3.095 4.175 3.305 ;
    LAYER Metal2 ;
      RECT 3.93 3.055 4.13 3.345 ;
      RECT 3.675 3.1 4.13 3.3 ;
      RECT 3.495 3.1 3.875 3.3 ;
      RECT 3.24 3.1 3.695 3.3 ;
      RECT 3.06 3.1 3.44 3.3 ;
      RECT 2.805 3.1 3.26 3.3 ;
      RECT 2.52 3.1 3.005 3.3 ;
      RECT 2.35 3.1 2.72 3.3 ;
      RECT 2.095 3.1 2.55 3.3 ;
    LAYER Metal1 ;
      RECT 2.05 3.095 2.34 3.305 ;
    LAYER Metal2 ;
      RECT 2.095 3.055 2.295 3.345 ;
    LAYER Metal1 ;
      RECT 1.98 3.12 2.275 3.28 ;
      RECT 1.725 3.12 2.14 3.28 ;
      RECT 16.445 0.74 16.605 1.24 ;
      RECT 16.445 1.08 16.86 1.24 ;
      RECT 16.7 1.08 17.115 1.24 ;
      RECT 16.955 1.08 17.405 1.24 ;
      RECT 17.245 1.08 17.405 1.58 ;
      RECT 17.195 1.42 17.455 1.58 ;
      RECT 16.445 2.1 16.605 2.6 ;
      RECT 16.445 1.76 16.605 2.26 ;
      RECT 16.445 1.42 16.605 1.92 ;
      RECT 16.445 1.08 16.605 1.58 ;
      RECT 17.995 2.78 18.255 2.94 ;
      RECT 17.98 2.755 18.27 2.965 ;
    LAYER Metal2 ;
      RECT 18.025 2.715 18.225 3.005 ;
      RECT 17.77 2.76 18.225 2.96 ;
      RECT 17.515 2.76 17.97 2.96 ;
      RECT 17.225 2.76 17.715 2.96 ;
      RECT 16.935 2.76 17.425 2.96 ;
      RECT 16.68 2.76 17.135 2.96 ;
      RECT 16.425 2.76 16.88 2.96 ;
    LAYER Metal1 ;
      RECT 16.38 2.755 16.67 2.965 ;
    LAYER Metal2 ;
      RECT 16.425 2.715 16.625 3.005 ;
    LAYER Metal1 ;
      RECT 3.08 0.4 3.42 0.56 ;
      RECT 2.825 0.4 3.24 0.56 ;
      RECT 2.54 0.4 2.985 0.56 ;
      RECT 2.54 0.4 2.7 0.9 ;
      RECT 2.54 0.74 2.7 1.24 ;
      RECT 2.54 1.08 2.7 1.58 ;
      RECT 2.37 1.42 2.7 1.58 ;
      RECT 2.32 1.42 2.58 1.58 ;
      RECT 1.93 1.76 2.19 1.92 ;
      RECT 1.725 1.76 2.14 1.92 ;
      RECT 1.405 1.76 1.885 1.92 ;
      RECT 1.19 1.76 1.565 1.92 ;
      RECT 0.935 1.76 1.35 1.92 ;
      RECT 0.935 1.42 1.095 1.92 ;
      RECT 0.72 1.42 1.095 1.58 ;
      RECT 0.67 1.42 0.93 1.58 ;
      RECT 3.08 3.12 3.42 3.28 ;
      RECT 3.08 2.78 3.24 3.28 ;
      RECT 3.08 2.44 3.24 2.94 ;
      RECT 3.08 2.1 3.24 2.6 ;
      RECT 3.08 1.76 3.24 2.26 ;
      RECT 2.825 1.76 3.24 1.92 ;
      RECT 2.825 1.42 2.985 1.92 ;
      RECT 2.54 1.42 2.985 1.58 ;
      RECT 5.48 2.415 5.77 2.625 ;
    LAYER Metal2 ;
      RECT 5.525 2.375 5.725 2.665 ;
      RECT 5.235 2.42 5.725 2.62 ;
      RECT 4.945 2.42 5.435 2.62 ;
      RECT 4.695 2.42 5.145 2.62 ;
      RECT 4.44 2.42 4.895 2.62 ;
      RECT 4.185 2.42 4.64 2.62 ;
      RECT 3.93 2.42 4.385 2.62 ;
      RECT 3.675 2.42 4.13 2.62 ;
      RECT 3.675 2.08 3.875 2.62 ;
      RECT 3.675 1.74 3.875 2.28 ;
      RECT 3.675 1.4 3.875 1.94 ;
      RECT 3.495 1.4 3.875 1.6 ;
    LAYER Metal1 ;
      RECT 3.45 1.395 3.74 1.605 ;
    LAYER Metal2 ;
      RECT 3.495 1.355 3.695 1.645 ;
    LAYER Metal1 ;
      RECT 3.26 1.42 3.675 1.58 ;
      RECT 3.21 1.42 3.47 1.58 ;
      RECT 6.005 1.76 6.265 1.92 ;
      RECT 5.8 1.76 6.215 1.92 ;
      RECT 5.545 1.76 5.96 1.92 ;
      RECT 5.545 1.76 5.705 2.26 ;
      RECT 5.545 2.1 5.705 2.6 ;
      RECT 5.545 0.74 5.705 1.24 ;
      RECT 5.545 1.08 5.96 1.24 ;
      RECT 5.8 1.08 5.96 1.58 ;
      RECT 5.8 1.42 5.96 1.92 ;
      RECT 29.055 2.415 29.345 2.625 ;
    LAYER Metal2 ;
      RECT 29.1 2.375 29.3 2.665 ;
      RECT 28.745 2.42 29.3 2.62 ;
      RECT 28.39 2.42 28.945 2.62 ;
      RECT 28.035 2.42 28.59 2.62 ;
      RECT 27.78 2.42 28.235 2.62 ;
    LAYER Metal1 ;
      RECT 27.735 2.415 28.025 2.625 ;
    LAYER Metal2 ;
      RECT 27.78 2.375 27.98 2.665 ;
    LAYER Metal1 ;
      RECT 30.54 2.1 30.7 2.6 ;
      RECT 30.185 2.1 30.7 2.26 ;
      RECT 30.185 1.76 30.345 2.26 ;
      RECT 29.83 1.76 30.345 1.92 ;
      RECT 29.475 1.76 29.99 1.92 ;
      RECT 29.475 1.76 29.635 2.26 ;
      RECT 29.12 2.1 29.635 2.26 ;
      RECT 29.12 2.1 29.28 2.6 ;
      RECT 31.86 3.12 32.155 3.28 ;
      RECT 31.795 3.095 32.085 3.305 ;
    LAYER Metal2 ;
      RECT 31.84 3.055 32.04 3.345 ;
      RECT 31.585 3.1 32.04 3.3 ;
      RECT 31.23 3.1 31.785 3.3 ;
      RECT 30.875 3.1 31.43 3.3 ;
      RECT 30.585 3.1 31.075 3.3 ;
    LAYER Metal1 ;
      RECT 30.54 3.095 30.83 3.305 ;
    LAYER Metal2 ;
      RECT 30.585 3.055 30.785 3.345 ;
    LAYER Metal1 ;
      RECT 30.54 3.12 30.765 3.28 ;
      RECT 33.32 3.095 33.61 3.305 ;
    LAYER Metal2 ;
      RECT 33.365 3.055 33.565 3.345 ;
      RECT 33.075 3.1 33.565 3.3 ;
      RECT 32.72 3.1 33.275 3.3 ;
      RECT 32.365 3.1 32.92 3.3 ;
      RECT 32.23 3.1 32.565 3.3 ;
      RECT 31.975 3.1 32.43 3.3 ;
      RECT 31.84 3.1 32.175 3.3 ;
    LAYER Metal1 ;
      RECT 33.895 2.44 34.255 2.6 ;
      RECT 33.83 2.415 34.12 2.625 ;
    LAYER Metal2 ;
      RECT 33.875 2.375 34.075 2.665 ;
      RECT 33.62 2.42 34.075 2.62 ;
      RECT 33.365 2.42 33.82 2.62 ;
      RECT 33.075 2.42 33.565 2.62 ;
      RECT 32.72 2.42 33.275 2.62 ;
      RECT 32.365 2.42 32.92 2.62 ;
      RECT 32.23 2.42 32.565 2.62 ;
      RECT 31.975 2.42 32.43 2.62 ;
      RECT 31.975 2.08 32.175 2.62 ;
      RECT 31.84 2.08 32.175 2.28 ;
      RECT 31.84 1.74 32.04 2.28 ;
      RECT 31.585 1.74 32.04 1.94 ;
      RECT 31.23 1.74 31.785 1.94 ;
      RECT 30.875 1.74 31.43 1.94 ;
    LAYER Metal1 ;
      RECT 30.83 1.735 31.12 1.945 ;
    LAYER Metal2 ;
      RECT 30.875 1.695 31.075 1.985 ;
    LAYER Metal1 ;
      RECT 30.845 1.76 31.105 1.92 ;
      RECT 34.095 0.74 34.255 1.24 ;
      RECT 34.095 1.08 34.255 1.58 ;
      RECT 34.095 1.42 34.255 1.92 ;
      RECT 34.095 1.76 34.255 2.26 ;
      RECT 34.095 2.1 34.255 2.6 ;
      RECT 18.55 2.78 18.71 3.28 ;
      RECT 18.485 2.755 18.775 2.965 ;
    LAYER Metal2 ;
      RECT 18.53 2.715 18.73 3.005 ;
      RECT 18.53 2.76 19.015 2.96 ;
      RECT 18.815 2.76 19.27 2.96 ;
      RECT 19.07 2.76 19.485 2.96 ;
      RECT 19.285 2.76 19.74 2.96 ;
      RECT 19.54 2.76 19.955 2.96 ;
      RECT 19.755 2.76 20.295 2.96 ;
      RECT 20.095 2.76 20.635 2.96 ;
      RECT 20.435 2.42 20.635 2.96 ;
      RECT 20.435 2.08 20.635 2.62 ;
      RECT 20.435 1.74 20.635 2.28 ;
    LAYER Metal1 ;
      RECT 20.39 1.735 20.68 1.945 ;
    LAYER Metal2 ;
      RECT 20.435 1.695 20.635 1.985 ;
    LAYER Metal1 ;
      RECT 20.455 1.42 20.615 1.92 ;
      RECT 20.455 1.42 20.87 1.58 ;
      RECT 20.71 1.42 21.085 1.58 ;
      RECT 20.875 1.42 21.135 1.58 ;
      RECT 18.55 0.74 18.71 1.24 ;
      RECT 18.55 1.08 18.71 1.58 ;
      RECT 18.55 1.42 18.71 1.92 ;
      RECT 18.55 1.76 18.71 2.26 ;
      RECT 18.55 2.1 18.71 2.6 ;
      RECT 18.55 2.44 18.71 2.94 ;
      RECT 22.195 0.74 22.355 1.24 ;
      RECT 22.195 1.08 22.355 1.58 ;
      RECT 21.935 1.42 22.355 1.58 ;
      RECT 21.885 1.42 22.145 1.58 ;
      RECT 24.715 0.74 24.875 1.24 ;
      RECT 24.425 1.08 24.875 1.24 ;
      RECT 24.16 1.08 24.585 1.24 ;
      RECT 23.895 1.08 24.32 1.24 ;
      RECT 23.71 1.08 24.055 1.24 ;
      RECT 23.455 1.08 23.87 1.24 ;
      RECT 23.27 1.08 23.615 1.24 ;
      RECT 23.015 1.08 23.43 1.24 ;
      RECT 23.015 0.74 23.175 1.24 ;
      RECT 23.015 0.4 23.175 0.9 ;
      RECT 22.75 0.4 23.175 0.56 ;
      RECT 22.575 0.4 22.91 0.56 ;
      RECT 22.485 0.4 22.735 0.56 ;
      RECT 22.195 0.4 22.645 0.56 ;
      RECT 22.195 0.4 22.355 0.9 ;
      RECT 22.575 3.12 22.91 3.28 ;
      RECT 22.75 3.12 23.175 3.28 ;
      RECT 22.95 3.095 23.24 3.305 ;
    LAYER Metal2 ;
      RECT 22.995 3.055 23.195 3.345 ;
      RECT 22.995 3.1 23.45 3.3 ;
      RECT 23.25 3.1 23.635 3.3 ;
      RECT 23.435 3.1 23.89 3.3 ;
      RECT 23.69 3.1 24.075 3.3 ;
      RECT 23.875 2.76 24.075 3.3 ;
      RECT 23.875 2.42 24.075 2.96 ;
      RECT 23.875 2.08 24.075 2.62 ;
      RECT 23.875 1.74 24.075 2.28 ;
      RECT 23.875 1.4 24.075 1.94 ;
    LAYER Metal1 ;
      RECT 23.83 1.395 24.12 1.605 ;
    LAYER Metal2 ;
      RECT 23.875 1.355 24.075 1.645 ;
    LAYER Metal1 ;
      RECT 23.895 1.08 24.055 1.58 ;
      RECT 17.535 0.74 17.95 0.9 ;
      RECT 17.79 0.74 18.205 0.9 ;
      RECT 18.045 0.74 18.205 1.24 ;
      RECT 17.98 1.055 18.27 1.265 ;
    LAYER Metal2 ;
      RECT 18.025 1.015 18.225 1.305 ;
      RECT 18.025 1.06 18.48 1.26 ;
      RECT 18.28 1.06 18.73 1.26 ;
      RECT 18.53 1.06 19.015 1.26 ;
      RECT 18.815 1.06 19.27 1.26 ;
      RECT 19.07 1.06 19.485 1.26 ;
      RECT 19.285 1.06 19.74 1.26 ;
      RECT 19.54 1.06 19.955 1.26 ;
      RECT 19.755 1.06 20.295 1.26 ;
      RECT 20.095 1.06 20.635 1.26 ;
      RECT 20.435 1.06 20.89 1.26 ;
      RECT 20.69 1.06 21.105 1.26 ;
      RECT 20.905 1.06 21.36 1.26 ;
      RECT 21.16 1.06 21.575 1.26 ;
      RECT 21.375 1.06 21.575 1.6 ;
      RECT 21.375 1.4 21.575 1.94 ;
      RECT 21.375 1.74 21.86 1.94 ;
      RECT 21.66 1.74 22.115 1.94 ;
      RECT 21.915 1.74 22.375 1.94 ;
      RECT 22.175 1.74 22.665 1.94 ;
      RECT 22.465 1.74 22.755 1.94 ;
      RECT 22.555 1.74 22.93 1.94 ;
      RECT 22.73 1.74 23.195 1.94 ;
      RECT 22.995 1.74 23.45 1.94 ;
      RECT 23.25 1.74 23.635 1.94 ;
    LAYER Metal1 ;
      RECT 23.39 1.735 23.68 1.945 ;
    LAYER Metal2 ;
      RECT 23.435 1.695 23.635 1.985 ;
    LAYER Metal1 ;
      RECT 23.405 1.76 23.665 1.92 ;
      RECT 17.535 2.1 17.695 2.6 ;
      RECT 17.535 2.1 17.95 2.26 ;
      RECT 17.725 2.075 18.015 2.285 ;
    LAYER Metal2 ;
      RECT 17.77 2.035 17.97 2.325 ;
      RECT 17.77 1.74 17.97 2.28 ;
      RECT 17.77 1.74 18.225 1.94 ;
      RECT 18.025 1.4 18.225 1.94 ;
      RECT 18.025 1.06 18.225 1.6 ;
    LAYER Metal1 ;
      RECT 17.995 0.74 18.255 0.9 ;
      RECT 35.185 0.74 35.545 0.9 ;
      RECT 35.185 0.74 35.345 1.24 ;
      RECT 35.185 1.08 35.345 1.58 ;
      RECT 35.135 1.42 35.395 1.58 ;
      RECT 35.185 2.44 35.545 2.6 ;
      RECT 35.185 2.1 35.345 2.6 ;
      RECT 35.185 1.76 35.345 2.26 ;
      RECT 35.185 1.42 35.345 1.92 ;
      RECT 28.005 1.76 28.265 1.92 ;
      RECT 27.99 1.735 28.28 1.945 ;
    LAYER Metal2 ;
      RECT 28.035 1.695 28.235 1.985 ;
      RECT 28.035 1.74 28.59 1.94 ;
      RECT 28.39 1.74 28.945 1.94 ;
      RECT 28.745 1.74 29.3 1.94 ;
      RECT 29.1 1.74 29.655 1.94 ;
      RECT 29.455 1.74 30.01 1.94 ;
      RECT 29.81 1.4 30.01 1.94 ;
      RECT 29.81 1.4 30.365 1.6 ;
      RECT 30.165 1.06 30.365 1.6 ;
      RECT 30.165 1.06 30.72 1.26 ;
      RECT 30.52 1.06 30.785 1.26 ;
      RECT 30.585 1.06 31.075 1.26 ;
      RECT 30.875 1.06 31.43 1.26 ;
      RECT 31.23 1.06 31.785 1.26 ;
      RECT 31.585 1.06 32.04 1.26 ;
      RECT 31.84 1.06 32.175 1.26 ;
      RECT 31.975 1.06 32.43 1.26 ;
      RECT 32.23 1.06 32.43 1.6 ;
      RECT 32.23 1.4 32.565 1.6 ;
      RECT 32.365 1.4 32.92 1.6 ;
      RECT 32.72 1.4 33.275 1.6 ;
    LAYER Metal1 ;
      RECT 33.03 1.395 33.32 1.605 ;
    LAYER Metal2 ;
      RECT 33.075 1.355 33.275 1.645 ;
    LAYER Metal1 ;
      RECT 33.045 1.42 33.305 1.58 ;
      RECT 24.375 2.44 24.635 2.6 ;
      RECT 24.425 2.44 24.585 2.94 ;
      RECT 24.425 2.78 24.875 2.94 ;
      RECT 24.715 2.78 25.13 2.94 ;
      RECT 24.97 2.78 25.385 2.94 ;
      RECT 25.225 2.78 25.385 3.28 ;
      RECT 25.16 3.095 25.45 3.305 ;
    LAYER Metal2 ;
      RECT 25.205 3.055 25.405 3.345 ;
      RECT 25.205 3.1 25.66 3.3 ;
      RECT 25.46 3.1 25.905 3.3 ;
      RECT 25.705 3.1 26.195 3.3 ;
      RECT 25.995 3.1 26.45 3.3 ;
      RECT 26.25 3.1 26.585 3.3 ;
      RECT 26.385 3.1 26.84 3.3 ;
      RECT 26.64 3.1 26.975 3.3 ;
      RECT 26.775 3.1 27.265 3.3 ;
      RECT 27.065 3.1 27.52 3.3 ;
      RECT 27.32 3.1 27.775 3.3 ;
      RECT 27.575 3.1 27.98 3.3 ;
      RECT 27.78 3.1 28.235 3.3 ;
      RECT 28.035 3.1 28.59 3.3 ;
      RECT 28.39 3.1 28.945 3.3 ;
      RECT 28.745 3.1 29.3 3.3 ;
      RECT 29.1 3.1 29.655 3.3 ;
      RECT 29.455 3.1 30.01 3.3 ;
    LAYER Metal1 ;
      RECT 29.765 3.095 30.055 3.305 ;
    LAYER Metal2 ;
      RECT 29.81 3.055 30.01 3.345 ;
    LAYER Metal1 ;
      RECT 22.435 2.44 22.695 2.6 ;
      RECT 22.485 2.44 22.735 2.6 ;
      RECT 22.575 2.44 22.91 2.6 ;
      RECT 22.75 2.44 23.175 2.6 ;
      RECT 23.015 2.44 23.43 2.6 ;
      RECT 23.27 2.44 23.615 2.6 ;
      RECT 23.455 2.44 23.87 2.6 ;
      RECT 23.71 2.44 24.055 2.6 ;
      RECT 23.895 2.44 24.32 2.6 ;
      RECT 24.16 2.44 24.585 2.6 ;
      RECT 31.185 2.415 31.475 2.625 ;
    LAYER Metal2 ;
      RECT 31.23 2.375 31.43 2.665 ;
      RECT 30.875 2.42 31.43 2.62 ;
      RECT 30.585 2.42 31.075 2.62 ;
      RECT 30.52 2.42 30.785 2.62 ;
      RECT 30.165 2.42 30.72 2.62 ;
      RECT 29.81 2.42 30.365 2.62 ;
    LAYER Metal1 ;
      RECT 29.765 2.415 30.055 2.625 ;
    LAYER Metal2 ;
      RECT 29.81 2.375 30.01 2.665 ;
    LAYER Metal1 ;
      RECT 31.995 0.74 32.155 1.24 ;
      RECT 31.995 1.08 32.155 1.58 ;
      RECT 31.995 1.42 32.155 1.92 ;
      RECT 31.86 1.76 32.155 1.92 ;
      RECT 31.605 1.76 32.02 1.92 ;
      RECT 31.605 1.76 31.765 2.26 ;
      RECT 31.605 2.1 31.765 2.6 ;
      RECT 31.25 2.44 31.765 2.6 ;
      RECT 39.495 1.42 39.755 1.58 ;
      RECT 39.48 1.395 39.77 1.605 ;
    LAYER Metal2 ;
      RECT 39.525 1.355 39.725 1.645 ;
      RECT 39.235 1.4 39.725 1.6 ;
      RECT 39.035 1.4 39.435 1.6 ;
      RECT 38.78 1.4 39.235 1.6 ;
      RECT 38.525 1.4 38.98 1.6 ;
      RECT 38.235 1.4 38.725 1.6 ;
      RECT 37.945 1.4 38.435 1.6 ;
      RECT 37.745 1.4 38.145 1.6 ;
      RECT 37.49 1.4 37.945 1.6 ;
      RECT 37.235 1.4 37.69 1.6 ;
      RECT 36.945 1.4 37.435 1.6 ;
      RECT 36.655 1.4 37.145 1.6 ;
      RECT 36.455 1.4 36.855 1.6 ;
      RECT 36.2 1.4 36.655 1.6 ;
      RECT 35.945 1.4 36.4 1.6 ;
      RECT 35.655 1.4 36.145 1.6 ;
      RECT 35.365 1.4 35.855 1.6 ;
      RECT 35.165 1.4 35.565 1.6 ;
      RECT 34.91 1.4 35.365 1.6 ;
      RECT 34.91 1.06 35.11 1.6 ;
      RECT 34.655 1.06 35.11 1.26 ;
      RECT 34.365 1.06 34.855 1.26 ;
      RECT 34.365 0.72 34.565 1.26 ;
      RECT 34.075 0.72 34.565 0.92 ;
      RECT 33.875 0.72 34.275 0.92 ;
      RECT 33.62 0.72 34.075 0.92 ;
      RECT 33.365 0.72 33.82 0.92 ;
      RECT 33.075 0.72 33.565 0.92 ;
      RECT 32.72 0.72 33.275 0.92 ;
    LAYER Metal1 ;
      RECT 32.675 0.715 32.965 0.925 ;
    LAYER Metal2 ;
      RECT 32.72 0.675 32.92 0.965 ;
    LAYER Metal1 ;
      RECT 32.385 0.74 32.9 0.9 ;
      RECT 32.385 0.74 32.545 1.24 ;
      RECT 32.385 1.08 32.545 1.58 ;
      RECT 32.335 1.42 32.595 1.58 ;
      RECT 27.02 0.715 27.31 0.925 ;
    LAYER Metal2 ;
      RECT 27.065 0.675 27.265 0.965 ;
      RECT 27.065 0.38 27.265 0.92 ;
      RECT 27.065 0.38 27.52 0.58 ;
      RECT 27.32 0.38 27.775 0.58 ;
      RECT 27.575 0.38 27.98 0.58 ;
      RECT 27.78 0.38 28.235 0.58 ;
      RECT 28.035 0.38 28.59 0.58 ;
      RECT 28.39 0.38 28.945 0.58 ;
      RECT 28.745 0.38 29.3 0.58 ;
      RECT 29.1 0.38 29.655 0.58 ;
      RECT 29.455 0.38 30.01 0.58 ;
      RECT 29.81 0.38 30.365 0.58 ;
      RECT 30.165 0.38 30.72 0.58 ;
      RECT 30.52 0.38 30.785 0.58 ;
      RECT 30.585 0.38 31.075 0.58 ;
      RECT 30.875 0.38 31.43 0.58 ;
      RECT 31.23 0.38 31.785 0.58 ;
      RECT 31.585 0.38 32.04 0.58 ;
      RECT 31.84 0.38 32.175 0.58 ;
      RECT 31.975 0.38 32.43 0.58 ;
      RECT 32.23 0.38 32.565 0.58 ;
      RECT 32.365 0.38 32.92 0.58 ;
      RECT 32.72 0.38 32.92 0.92 ;
    LAYER Metal1 ;
      RECT 27.085 2.1 27.245 2.6 ;
      RECT 27.085 1.76 27.245 2.26 ;
      RECT 27.085 1.42 27.245 1.92 ;
      RECT 27.085 1.08 27.245 1.58 ;
      RECT 27.085 0.74 27.245 1.24 ;
      RECT 28.715 1.42 28.975 1.58 ;
      RECT 28.41 1.42 28.925 1.58 ;
      RECT 28.41 1.08 28.57 1.58 ;
      RECT 28.055 1.08 28.57 1.24 ;
      RECT 27.8 1.08 28.215 1.24 ;
      RECT 27.595 1.08 27.96 1.24 ;
      RECT 27.595 0.74 27.755 1.24 ;
      RECT 27.34 0.74 27.755 0.9 ;
      RECT 27.085 0.74 27.5 0.9 ;
      RECT 25.66 2.415 25.95 2.625 ;
    LAYER Metal2 ;
      RECT 25.705 2.375 25.905 2.665 ;
      RECT 25.705 2.42 26.195 2.62 ;
      RECT 25.995 2.42 26.45 2.62 ;
      RECT 26.25 2.42 26.585 2.62 ;
      RECT 26.385 2.42 26.84 2.62 ;
      RECT 26.64 2.08 26.84 2.62 ;
      RECT 26.64 1.74 26.84 2.28 ;
    LAYER Metal1 ;
      RECT 26.595 1.735 26.885 1.945 ;
    LAYER Metal2 ;
      RECT 26.64 1.695 26.84 1.985 ;
    LAYER Metal1 ;
      RECT 26.61 1.76 26.87 1.92 ;
      RECT 25.66 0.715 25.95 0.925 ;
    LAYER Metal2 ;
      RECT 25.705 0.675 25.905 0.965 ;
      RECT 25.705 0.72 26.195 0.92 ;
      RECT 25.995 0.72 26.45 0.92 ;
      RECT 26.25 0.72 26.585 0.92 ;
      RECT 26.385 0.72 26.585 1.26 ;
      RECT 26.385 1.06 26.84 1.26 ;
      RECT 26.64 1.06 26.84 1.6 ;
      RECT 26.64 1.4 26.84 1.94 ;
    LAYER Metal1 ;
      RECT 3.95 0.74 4.365 0.9 ;
      RECT 4.14 0.715 4.43 0.925 ;
    LAYER Metal2 ;
      RECT 4.185 0.675 4.385 0.965 ;
      RECT 4.185 0.38 4.385 0.92 ;
      RECT 4.185 0.38 4.64 0.58 ;
      RECT 4.44 0.38 4.895 0.58 ;
      RECT 4.695 0.38 5.145 0.58 ;
      RECT 4.945 0.38 5.435 0.58 ;
      RECT 5.235 0.38 5.725 0.58 ;
      RECT 5.525 0.38 5.98 0.58 ;
      RECT 5.78 0.38 6.235 0.58 ;
      RECT 6.035 0.38 6.525 0.58 ;
      RECT 6.325 0.38 6.815 0.58 ;
      RECT 6.615 0.38 7.07 0.58 ;
      RECT 6.87 0.38 7.325 0.58 ;
      RECT 7.125 0.38 7.615 0.58 ;
      RECT 7.415 0.38 7.905 0.58 ;
      RECT 7.705 0.38 8.16 0.58 ;
      RECT 7.96 0.38 8.415 0.58 ;
      RECT 8.215 0.38 8.705 0.58 ;
      RECT 8.505 0.38 8.995 0.58 ;
      RECT 8.795 0.38 9.25 0.58 ;
      RECT 9.05 0.38 9.505 0.58 ;
      RECT 9.305 0.38 9.795 0.58 ;
      RECT 9.595 0.38 10.085 0.58 ;
      RECT 9.885 0.38 10.34 0.58 ;
      RECT 10.14 0.38 10.595 0.58 ;
      RECT 10.395 0.38 10.885 0.58 ;
      RECT 10.685 0.38 11.175 0.58 ;
      RECT 10.975 0.38 11.43 0.58 ;
      RECT 11.23 0.38 11.685 0.58 ;
      RECT 11.485 0.38 11.975 0.58 ;
      RECT 11.775 0.38 12.265 0.58 ;
      RECT 12.065 0.38 12.52 0.58 ;
      RECT 12.32 0.38 12.775 0.58 ;
      RECT 12.575 0.38 13.065 0.58 ;
      RECT 12.865 0.38 13.355 0.58 ;
      RECT 13.155 0.38 13.61 0.58 ;
      RECT 13.41 0.38 13.865 0.58 ;
      RECT 13.665 0.38 14.155 0.58 ;
      RECT 13.955 0.38 14.445 0.58 ;
      RECT 14.245 0.38 14.7 0.58 ;
      RECT 14.5 0.38 14.955 0.58 ;
      RECT 14.755 0.38 15.245 0.58 ;
      RECT 15.045 0.38 15.535 0.58 ;
      RECT 15.335 0.38 15.79 0.58 ;
      RECT 15.59 0.38 16.045 0.58 ;
      RECT 15.845 0.38 16.335 0.58 ;
      RECT 16.135 0.38 16.625 0.58 ;
      RECT 16.425 0.38 16.88 0.58 ;
      RECT 16.68 0.38 17.135 0.58 ;
      RECT 16.935 0.38 17.425 0.58 ;
      RECT 17.225 0.38 17.715 0.58 ;
      RECT 17.515 0.38 17.97 0.58 ;
      RECT 17.77 0.38 18.225 0.58 ;
      RECT 18.025 0.38 18.48 0.58 ;
      RECT 18.28 0.38 18.73 0.58 ;
      RECT 18.53 0.38 19.015 0.58 ;
      RECT 18.815 0.38 19.27 0.58 ;
      RECT 19.07 0.38 19.485 0.58 ;
      RECT 19.285 0.38 19.74 0.58 ;
      RECT 19.54 0.38 19.955 0.58 ;
      RECT 19.755 0.38 20.295 0.58 ;
      RECT 20.095 0.38 20.635 0.58 ;
      RECT 20.435 0.38 20.89 0.58 ;
      RECT 20.69 0.38 21.105 0.58 ;
      RECT 20.905 0.38 21.36 0.58 ;
      RECT 21.16 0.38 21.575 0.58 ;
      RECT 21.375 0.38 21.86 0.58 ;
      RECT 21.66 0.38 22.115 0.58 ;
      RECT 21.915 0.38 22.375 0.58 ;
      RECT 22.175 0.38 22.665 0.58 ;
      RECT 22.465 0.38 22.665 0.92 ;
      RECT 22.465 0.72 22.755 0.92 ;
      RECT 22.555 0.72 22.93 0.92 ;
      RECT 22.73 0.72 23.195 0.92 ;
      RECT 22.995 0.72 23.45 0.92 ;
      RECT 23.25 0.72 23.635 0.92 ;
      RECT 23.435 0.72 23.89 0.92 ;
      RECT 23.69 0.72 24.075 0.92 ;
      RECT 23.875 0.72 24.34 0.92 ;
      RECT 24.14 0.72 24.605 0.92 ;
      RECT 24.405 0.72 24.895 0.92 ;
      RECT 24.695 0.72 25.15 0.92 ;
      RECT 24.95 0.72 25.405 0.92 ;
      RECT 25.205 0.72 25.66 0.92 ;
      RECT 25.46 0.72 25.905 0.92 ;
    LAYER Metal1 ;
      RECT 2.37 2.44 2.7 2.6 ;
      RECT 2.37 2.1 2.53 2.6 ;
      RECT 2.305 2.075 2.595 2.285 ;
    LAYER Metal2 ;
      RECT 2.35 2.035 2.55 2.325 ;
      RECT 2.095 2.08 2.55 2.28 ;
      RECT 2.095 1.74 2.295 2.28 ;
      RECT 2.095 1.4 2.295 1.94 ;
      RECT 2.095 1.4 2.55 1.6 ;
      RECT 2.35 1.4 2.72 1.6 ;
      RECT 2.52 1.4 3.005 1.6 ;
      RECT 2.805 1.06 3.005 1.6 ;
      RECT 2.805 0.72 3.005 1.26 ;
      RECT 2.805 0.72 3.26 0.92 ;
      RECT 3.06 0.72 3.44 0.92 ;
      RECT 3.24 0.72 3.695 0.92 ;
      RECT 3.495 0.38 3.695 0.92 ;
      RECT 3.495 0.38 3.875 0.58 ;
      RECT 3.675 0.38 4.13 0.58 ;
      RECT 3.93 0.38 4.385 0.58 ;
    LAYER Metal1 ;
      RECT 31.555 1.42 31.815 1.58 ;
      RECT 31.605 1.08 31.765 1.58 ;
      RECT 31.25 1.08 31.765 1.24 ;
      RECT 30.895 1.08 31.41 1.24 ;
      RECT 30.605 1.08 31.055 1.24 ;
      RECT 30.54 1.08 30.765 1.24 ;
      RECT 30.185 1.08 30.7 1.24 ;
      RECT 29.83 1.08 30.345 1.24 ;
      RECT 29.78 1.08 30.04 1.24 ;
      RECT 17.98 0.9 18.045 1.055 ;
      RECT 18.205 0.9 18.255 1.055 ;
      RECT 17.695 2.26 17.725 2.285 ;
      RECT 23.83 1.24 23.895 1.395 ;
      RECT 24.055 1.24 24.12 1.395 ;
      RECT 20.615 1.58 20.68 1.735 ;
      RECT 19.25 0.56 19.305 0.76 ;
      RECT 19.25 3.02 19.305 3.12 ;
      RECT 3.24 2.99 3.26 3.12 ;
      RECT 31.475 2.415 31.605 2.44 ;
      RECT 25.16 2.94 25.225 3.095 ;
      RECT 1.63 0.715 1.725 0.74 ;
      RECT 1.63 3.095 1.725 3.12 ;
      RECT 1.885 3.095 2.05 3.12 ;
      RECT 4.11 0.715 4.14 0.74 ;
      RECT 2.53 2.285 2.54 2.44 ;
      RECT 29.28 2.26 29.345 2.415 ;
      RECT 32.545 0.9 32.675 0.925 ;
      RECT 39.215 2.27 39.255 2.44 ;
      RECT 37.925 2.27 37.965 2.44 ;
      RECT 36.635 2.27 36.675 2.44 ;
      RECT 35.345 2.27 35.385 2.44 ;
    LAYER Metal2 ;
      RECT 2.295 2.035 2.35 2.08 ;
    LAYER Metal1 ;
      RECT 23.39 1.735 23.68 2.05 ;
      RECT 17.98 2.755 18.27 3.07 ;
      RECT 3.95 2.91 4.11 3.25 ;
      RECT 25.725 0.53 25.885 0.845 ;
      RECT 26.595 1.735 26.885 2.05 ;
      RECT 39.48 1.395 39.77 1.71 ;
      RECT 27.99 1.735 28.28 2.05 ;
      RECT 33.03 1.395 33.32 1.71 ;
      RECT 30.83 1.63 31.12 1.945 ;
  END
END usted_tedl_1

END LIBRARY

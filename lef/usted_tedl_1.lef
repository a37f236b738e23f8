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
        RECT 25.71 1.735 26.21 1.945 ;
        RECT 25.975 1.76 26.235 1.92 ;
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
        RECT 21.695 0.5 21.855 0.76 ;
        RECT 21.695 2.27 21.855 3.21 ;
        RECT 21.37 2.755 21.88 2.965 ;
        RECT 21.395 2.44 21.855 2.6 ;
        RECT 21.18 2.44 21.555 2.6 ;
        RECT 20.925 2.44 21.34 2.6 ;
        RECT 20.71 2.44 21.085 2.6 ;
        RECT 20.455 2.44 20.87 2.6 ;
        RECT 20.405 2.44 20.665 2.6 ;
        RECT 21.395 0.74 21.855 0.9 ;
        RECT 21.395 0.74 21.555 1.24 ;
        RECT 21.395 1.08 21.555 1.58 ;
        RECT 21.395 1.42 21.555 1.92 ;
        RECT 21.395 1.76 21.555 2.26 ;
        RECT 21.395 2.1 21.855 2.26 ;
        RECT 21.695 2.1 22.11 2.26 ;
        RECT 21.95 2.1 22.11 2.6 ;
        RECT 21.95 2.44 22.11 2.94 ;
        RECT 21.695 2.78 22.11 2.94 ;
        RECT 21.695 2.26 21.95 2.27 ;
        RECT 21.855 2.27 21.95 2.755 ;
        RECT 21.37 2.6 21.695 2.755 ;
        RECT 21.88 2.755 21.95 2.78 ;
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
        RECT 23.465 3.02 23.625 3.28 ;
        RECT 26.415 2.27 26.575 3.21 ;
        RECT 28.42 2.27 28.58 3.21 ;
        RECT 32.75 2.27 32.91 3.21 ;
        RECT 34.685 2.27 34.845 3.21 ;
        RECT 35.975 2.27 36.135 3.21 ;
        RECT 37.265 2.27 37.425 3.21 ;
        RECT 38.555 2.27 38.715 3.21 ;
        RECT 39.845 2.27 40.005 3.21 ;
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
        RECT 23.465 3.12 23.625 3.86 ;
        RECT 26.415 3.12 26.575 3.86 ;
        RECT 28.42 3.12 28.58 3.86 ;
        RECT 32.75 3.12 32.91 3.86 ;
        RECT 34.685 3.12 34.845 3.86 ;
        RECT 35.975 3.12 36.135 3.86 ;
        RECT 37.265 3.12 37.425 3.86 ;
        RECT 38.555 3.12 38.715 3.86 ;
        RECT 39.845 3.12 40.005 3.86 ;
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
        RECT 23.465 0.6 23.625 0.86 ;
        RECT 26.415 0.585 26.575 0.845 ;
        RECT 30.615 0.585 30.775 0.845 ;
        RECT 33.395 0.585 33.555 0.845 ;
        RECT 34.685 0.585 34.845 0.845 ;
        RECT 35.975 0.585 36.135 0.845 ;
        RECT 37.265 0.585 37.425 0.845 ;
        RECT 38.555 0.585 38.715 0.845 ;
        RECT 39.845 0.585 40.005 0.845 ;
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
        RECT 23.465 0.4 23.625 0.9 ;
        RECT 23.465 -0.08 23.625 0.56 ;
        RECT 26.415 0.4 26.575 0.9 ;
        RECT 26.415 -0.08 26.575 0.56 ;
        RECT 34.685 0.4 34.845 0.9 ;
        RECT 34.685 -0.08 34.845 0.56 ;
        RECT 35.975 0.4 36.135 0.9 ;
        RECT 35.975 -0.08 36.135 0.56 ;
        RECT 37.265 0.4 37.425 0.9 ;
        RECT 37.265 -0.08 37.425 0.56 ;
        RECT 38.555 0.4 38.715 0.9 ;
        RECT 38.555 -0.08 38.715 0.56 ;
        RECT 39.845 0.4 40.005 0.9 ;
        RECT 39.845 -0.08 40.005 0.56 ;
        RECT 30.615 0.74 31.065 0.9 ;
        RECT 30.905 0.4 31.065 0.9 ;
        RECT 30.905 -0.08 31.065 0.56 ;
        RECT 33.395 0.74 33.81 0.9 ;
        RECT 33.65 0.4 33.81 0.9 ;
        RECT 33.65 -0.08 33.81 0.56 ;
        RECT 30.775 0.585 30.905 0.74 ;
        RECT 33.555 0.585 33.65 0.74 ;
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
      RECT 22.205 0.6 22.365 0.86 ;
      RECT 24.725 0.6 24.885 0.86 ;
      RECT 25.735 0.585 25.895 0.845 ;
      RECT 27.095 0.585 27.255 0.845 ;
      RECT 32.005 0.585 32.165 0.845 ;
      RECT 34.105 0.585 34.265 0.845 ;
      RECT 35.395 0.585 35.555 0.845 ;
      RECT 36.685 0.585 36.845 0.845 ;
      RECT 37.975 0.585 38.135 0.845 ;
      RECT 39.265 0.585 39.425 0.845 ;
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
      RECT 22.585 3.02 22.745 3.28 ;
      RECT 25.735 2.27 25.895 3.21 ;
      RECT 27.095 2.27 27.255 3.21 ;
      RECT 27.81 2.27 27.97 3.21 ;
      RECT 29.13 2.27 29.29 3.21 ;
      RECT 29.84 2.27 30 3.21 ;
      RECT 30.55 2.27 30.71 3.21 ;
      RECT 31.26 2.27 31.42 3.21 ;
      RECT 32.005 2.27 32.165 3.21 ;
      RECT 33.395 2.27 33.555 3.21 ;
      RECT 34.105 2.27 34.265 3.21 ;
      RECT 35.395 2.27 35.555 3.21 ;
      RECT 36.685 2.27 36.845 3.21 ;
      RECT 37.975 2.27 38.135 3.21 ;
      RECT 39.265 2.27 39.425 3.21 ;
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
      RECT 39.065 2.44 39.425 2.6 ;
      RECT 39.065 2.1 39.225 2.6 ;
      RECT 39.065 1.76 39.225 2.26 ;
      RECT 39.015 1.76 39.275 1.92 ;
      RECT 39.065 0.74 39.425 0.9 ;
      RECT 39.065 0.74 39.225 1.24 ;
      RECT 39.065 1.08 39.225 1.58 ;
      RECT 39.015 1.42 39.275 1.58 ;
      RECT 37.775 0.74 38.135 0.9 ;
      RECT 37.775 0.74 37.935 1.24 ;
      RECT 37.52 1.08 37.935 1.24 ;
      RECT 37.52 1.08 37.68 1.58 ;
      RECT 37.265 1.42 37.68 1.58 ;
      RECT 37.215 1.42 37.475 1.58 ;
      RECT 37.775 2.44 38.135 2.6 ;
      RECT 37.775 2.1 37.935 2.6 ;
      RECT 37.775 1.76 37.935 2.26 ;
      RECT 37.775 1.42 37.935 1.92 ;
      RECT 37.52 1.42 37.935 1.58 ;
      RECT 36.485 0.74 36.845 0.9 ;
      RECT 36.485 0.74 36.645 1.24 ;
      RECT 36.23 1.08 36.645 1.24 ;
      RECT 36.23 1.08 36.39 1.58 ;
      RECT 35.975 1.42 36.39 1.58 ;
      RECT 35.925 1.42 36.185 1.58 ;
      RECT 36.485 2.44 36.845 2.6 ;
      RECT 36.485 2.1 36.645 2.6 ;
      RECT 36.485 1.76 36.645 2.26 ;
      RECT 36.485 1.42 36.645 1.92 ;
      RECT 36.23 1.42 36.645 1.58 ;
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
      RECT 29.065 2.415 29.355 2.625 ;
    LAYER Metal2 ;
      RECT 29.11 2.375 29.31 2.665 ;
      RECT 28.755 2.42 29.31 2.62 ;
      RECT 28.4 2.42 28.955 2.62 ;
      RECT 28.045 2.42 28.6 2.62 ;
      RECT 27.79 2.42 28.245 2.62 ;
    LAYER Metal1 ;
      RECT 27.745 2.415 28.035 2.625 ;
    LAYER Metal2 ;
      RECT 27.79 2.375 27.99 2.665 ;
    LAYER Metal1 ;
      RECT 30.55 2.1 30.71 2.6 ;
      RECT 30.195 2.1 30.71 2.26 ;
      RECT 30.195 1.76 30.355 2.26 ;
      RECT 29.84 1.76 30.355 1.92 ;
      RECT 29.485 1.76 30 1.92 ;
      RECT 29.485 1.76 29.645 2.26 ;
      RECT 29.13 2.1 29.645 2.26 ;
      RECT 29.13 2.1 29.29 2.6 ;
      RECT 31.87 3.12 32.165 3.28 ;
      RECT 31.805 3.095 32.095 3.305 ;
    LAYER Metal2 ;
      RECT 31.85 3.055 32.05 3.345 ;
      RECT 31.595 3.1 32.05 3.3 ;
      RECT 31.24 3.1 31.795 3.3 ;
      RECT 30.885 3.1 31.44 3.3 ;
      RECT 30.595 3.1 31.085 3.3 ;
    LAYER Metal1 ;
      RECT 30.55 3.095 30.84 3.305 ;
    LAYER Metal2 ;
      RECT 30.595 3.055 30.795 3.345 ;
    LAYER Metal1 ;
      RECT 30.55 3.12 30.775 3.28 ;
      RECT 33.33 3.095 33.62 3.305 ;
    LAYER Metal2 ;
      RECT 33.375 3.055 33.575 3.345 ;
      RECT 33.085 3.1 33.575 3.3 ;
      RECT 32.73 3.1 33.285 3.3 ;
      RECT 32.375 3.1 32.93 3.3 ;
      RECT 32.24 3.1 32.575 3.3 ;
      RECT 31.985 3.1 32.44 3.3 ;
      RECT 31.85 3.1 32.185 3.3 ;
    LAYER Metal1 ;
      RECT 33.905 2.44 34.265 2.6 ;
      RECT 33.84 2.415 34.13 2.625 ;
    LAYER Metal2 ;
      RECT 33.885 2.375 34.085 2.665 ;
      RECT 33.63 2.42 34.085 2.62 ;
      RECT 33.375 2.42 33.83 2.62 ;
      RECT 33.085 2.42 33.575 2.62 ;
      RECT 32.73 2.42 33.285 2.62 ;
      RECT 32.375 2.42 32.93 2.62 ;
      RECT 32.24 2.42 32.575 2.62 ;
      RECT 31.985 2.42 32.44 2.62 ;
      RECT 31.985 2.08 32.185 2.62 ;
      RECT 31.85 2.08 32.185 2.28 ;
      RECT 31.85 1.74 32.05 2.28 ;
      RECT 31.595 1.74 32.05 1.94 ;
      RECT 31.24 1.74 31.795 1.94 ;
      RECT 30.885 1.74 31.44 1.94 ;
    LAYER Metal1 ;
      RECT 30.84 1.735 31.13 1.945 ;
    LAYER Metal2 ;
      RECT 30.885 1.695 31.085 1.985 ;
    LAYER Metal1 ;
      RECT 30.855 1.76 31.115 1.92 ;
      RECT 34.105 0.74 34.265 1.24 ;
      RECT 34.105 1.08 34.265 1.58 ;
      RECT 34.105 1.42 34.265 1.92 ;
      RECT 34.105 1.76 34.265 2.26 ;
      RECT 34.105 2.1 34.265 2.6 ;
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
      RECT 22.205 0.74 22.365 1.24 ;
      RECT 22.205 1.08 22.365 1.58 ;
      RECT 21.95 1.42 22.365 1.58 ;
      RECT 21.9 1.42 22.16 1.58 ;
      RECT 24.725 0.74 24.885 1.24 ;
      RECT 24.435 1.08 24.885 1.24 ;
      RECT 24.17 1.08 24.595 1.24 ;
      RECT 23.905 1.08 24.33 1.24 ;
      RECT 23.72 1.08 24.065 1.24 ;
      RECT 23.465 1.08 23.88 1.24 ;
      RECT 23.28 1.08 23.625 1.24 ;
      RECT 23.025 1.08 23.44 1.24 ;
      RECT 23.025 0.74 23.185 1.24 ;
      RECT 23.025 0.4 23.185 0.9 ;
      RECT 22.76 0.4 23.185 0.56 ;
      RECT 22.585 0.4 22.92 0.56 ;
      RECT 22.495 0.4 22.745 0.56 ;
      RECT 22.205 0.4 22.655 0.56 ;
      RECT 22.205 0.4 22.365 0.9 ;
      RECT 22.585 3.12 22.92 3.28 ;
      RECT 22.76 3.12 23.185 3.28 ;
      RECT 22.96 3.095 23.25 3.305 ;
    LAYER Metal2 ;
      RECT 23.005 3.055 23.205 3.345 ;
      RECT 23.005 3.1 23.46 3.3 ;
      RECT 23.26 3.1 23.645 3.3 ;
      RECT 23.445 3.1 23.9 3.3 ;
      RECT 23.7 3.1 24.085 3.3 ;
      RECT 23.885 2.76 24.085 3.3 ;
      RECT 23.885 2.42 24.085 2.96 ;
      RECT 23.885 2.08 24.085 2.62 ;
      RECT 23.885 1.74 24.085 2.28 ;
      RECT 23.885 1.4 24.085 1.94 ;
    LAYER Metal1 ;
      RECT 23.84 1.395 24.13 1.605 ;
    LAYER Metal2 ;
      RECT 23.885 1.355 24.085 1.645 ;
    LAYER Metal1 ;
      RECT 23.905 1.08 24.065 1.58 ;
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
      RECT 21.375 1.74 21.875 1.94 ;
      RECT 21.675 1.74 22.13 1.94 ;
      RECT 21.93 1.74 22.385 1.94 ;
      RECT 22.185 1.74 22.675 1.94 ;
      RECT 22.475 1.74 22.765 1.94 ;
      RECT 22.565 1.74 22.94 1.94 ;
      RECT 22.74 1.74 23.205 1.94 ;
      RECT 23.005 1.74 23.46 1.94 ;
      RECT 23.26 1.74 23.645 1.94 ;
    LAYER Metal1 ;
      RECT 23.4 1.735 23.69 1.945 ;
    LAYER Metal2 ;
      RECT 23.445 1.695 23.645 1.985 ;
    LAYER Metal1 ;
      RECT 23.415 1.76 23.675 1.92 ;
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
      RECT 35.195 0.74 35.555 0.9 ;
      RECT 35.195 0.74 35.355 1.24 ;
      RECT 35.195 1.08 35.355 1.58 ;
      RECT 35.145 1.42 35.405 1.58 ;
      RECT 35.195 2.44 35.555 2.6 ;
      RECT 35.195 2.1 35.355 2.6 ;
      RECT 35.195 1.76 35.355 2.26 ;
      RECT 35.195 1.42 35.355 1.92 ;
      RECT 28.015 1.76 28.275 1.92 ;
      RECT 28 1.735 28.29 1.945 ;
    LAYER Metal2 ;
      RECT 28.045 1.695 28.245 1.985 ;
      RECT 28.045 1.74 28.6 1.94 ;
      RECT 28.4 1.74 28.955 1.94 ;
      RECT 28.755 1.74 29.31 1.94 ;
      RECT 29.11 1.74 29.665 1.94 ;
      RECT 29.465 1.74 30.02 1.94 ;
      RECT 29.82 1.4 30.02 1.94 ;
      RECT 29.82 1.4 30.375 1.6 ;
      RECT 30.175 1.06 30.375 1.6 ;
      RECT 30.175 1.06 30.73 1.26 ;
      RECT 30.53 1.06 30.795 1.26 ;
      RECT 30.595 1.06 31.085 1.26 ;
      RECT 30.885 1.06 31.44 1.26 ;
      RECT 31.24 1.06 31.795 1.26 ;
      RECT 31.595 1.06 32.05 1.26 ;
      RECT 31.85 1.06 32.185 1.26 ;
      RECT 31.985 1.06 32.44 1.26 ;
      RECT 32.24 1.06 32.44 1.6 ;
      RECT 32.24 1.4 32.575 1.6 ;
      RECT 32.375 1.4 32.93 1.6 ;
      RECT 32.73 1.4 33.285 1.6 ;
    LAYER Metal1 ;
      RECT 33.04 1.395 33.33 1.605 ;
    LAYER Metal2 ;
      RECT 33.085 1.355 33.285 1.645 ;
    LAYER Metal1 ;
      RECT 33.055 1.42 33.315 1.58 ;
      RECT 24.385 2.44 24.645 2.6 ;
      RECT 24.435 2.44 24.595 2.94 ;
      RECT 24.435 2.78 24.885 2.94 ;
      RECT 24.725 2.78 25.14 2.94 ;
      RECT 24.98 2.78 25.395 2.94 ;
      RECT 25.235 2.78 25.395 3.28 ;
      RECT 25.17 3.095 25.46 3.305 ;
    LAYER Metal2 ;
      RECT 25.215 3.055 25.415 3.345 ;
      RECT 25.215 3.1 25.67 3.3 ;
      RECT 25.47 3.1 25.915 3.3 ;
      RECT 25.715 3.1 26.205 3.3 ;
      RECT 26.005 3.1 26.46 3.3 ;
      RECT 26.26 3.1 26.595 3.3 ;
      RECT 26.395 3.1 26.85 3.3 ;
      RECT 26.65 3.1 26.985 3.3 ;
      RECT 26.785 3.1 27.275 3.3 ;
      RECT 27.075 3.1 27.53 3.3 ;
      RECT 27.33 3.1 27.785 3.3 ;
      RECT 27.585 3.1 27.99 3.3 ;
      RECT 27.79 3.1 28.245 3.3 ;
      RECT 28.045 3.1 28.6 3.3 ;
      RECT 28.4 3.1 28.955 3.3 ;
      RECT 28.755 3.1 29.31 3.3 ;
      RECT 29.11 3.1 29.665 3.3 ;
      RECT 29.465 3.1 30.02 3.3 ;
    LAYER Metal1 ;
      RECT 29.775 3.095 30.065 3.305 ;
    LAYER Metal2 ;
      RECT 29.82 3.055 30.02 3.345 ;
    LAYER Metal1 ;
      RECT 22.445 2.44 22.705 2.6 ;
      RECT 22.495 2.44 22.745 2.6 ;
      RECT 22.585 2.44 22.92 2.6 ;
      RECT 22.76 2.44 23.185 2.6 ;
      RECT 23.025 2.44 23.44 2.6 ;
      RECT 23.28 2.44 23.625 2.6 ;
      RECT 23.465 2.44 23.88 2.6 ;
      RECT 23.72 2.44 24.065 2.6 ;
      RECT 23.905 2.44 24.33 2.6 ;
      RECT 24.17 2.44 24.595 2.6 ;
      RECT 31.195 2.415 31.485 2.625 ;
    LAYER Metal2 ;
      RECT 31.24 2.375 31.44 2.665 ;
      RECT 30.885 2.42 31.44 2.62 ;
      RECT 30.595 2.42 31.085 2.62 ;
      RECT 30.53 2.42 30.795 2.62 ;
      RECT 30.175 2.42 30.73 2.62 ;
      RECT 29.82 2.42 30.375 2.62 ;
    LAYER Metal1 ;
      RECT 29.775 2.415 30.065 2.625 ;
    LAYER Metal2 ;
      RECT 29.82 2.375 30.02 2.665 ;
    LAYER Metal1 ;
      RECT 32.005 0.74 32.165 1.24 ;
      RECT 32.005 1.08 32.165 1.58 ;
      RECT 32.005 1.42 32.165 1.92 ;
      RECT 31.87 1.76 32.165 1.92 ;
      RECT 31.615 1.76 32.03 1.92 ;
      RECT 31.615 1.76 31.775 2.26 ;
      RECT 31.615 2.1 31.775 2.6 ;
      RECT 31.26 2.44 31.775 2.6 ;
      RECT 39.505 1.42 39.765 1.58 ;
      RECT 39.49 1.395 39.78 1.605 ;
    LAYER Metal2 ;
      RECT 39.535 1.355 39.735 1.645 ;
      RECT 39.245 1.4 39.735 1.6 ;
      RECT 39.045 1.4 39.445 1.6 ;
      RECT 38.79 1.4 39.245 1.6 ;
      RECT 38.535 1.4 38.99 1.6 ;
      RECT 38.245 1.4 38.735 1.6 ;
      RECT 37.955 1.4 38.445 1.6 ;
      RECT 37.755 1.4 38.155 1.6 ;
      RECT 37.5 1.4 37.955 1.6 ;
      RECT 37.245 1.4 37.7 1.6 ;
      RECT 36.955 1.4 37.445 1.6 ;
      RECT 36.665 1.4 37.155 1.6 ;
      RECT 36.465 1.4 36.865 1.6 ;
      RECT 36.21 1.4 36.665 1.6 ;
      RECT 35.955 1.4 36.41 1.6 ;
      RECT 35.665 1.4 36.155 1.6 ;
      RECT 35.375 1.4 35.865 1.6 ;
      RECT 35.175 1.4 35.575 1.6 ;
      RECT 34.92 1.4 35.375 1.6 ;
      RECT 34.92 1.06 35.12 1.6 ;
      RECT 34.665 1.06 35.12 1.26 ;
      RECT 34.375 1.06 34.865 1.26 ;
      RECT 34.375 0.72 34.575 1.26 ;
      RECT 34.085 0.72 34.575 0.92 ;
      RECT 33.885 0.72 34.285 0.92 ;
      RECT 33.63 0.72 34.085 0.92 ;
      RECT 33.375 0.72 33.83 0.92 ;
      RECT 33.085 0.72 33.575 0.92 ;
      RECT 32.73 0.72 33.285 0.92 ;
    LAYER Metal1 ;
      RECT 32.685 0.715 32.975 0.925 ;
    LAYER Metal2 ;
      RECT 32.73 0.675 32.93 0.965 ;
    LAYER Metal1 ;
      RECT 32.395 0.74 32.91 0.9 ;
      RECT 32.395 0.74 32.555 1.24 ;
      RECT 32.395 1.08 32.555 1.58 ;
      RECT 32.345 1.42 32.605 1.58 ;
      RECT 27.03 0.715 27.32 0.925 ;
    LAYER Metal2 ;
      RECT 27.075 0.675 27.275 0.965 ;
      RECT 27.075 0.38 27.275 0.92 ;
      RECT 27.075 0.38 27.53 0.58 ;
      RECT 27.33 0.38 27.785 0.58 ;
      RECT 27.585 0.38 27.99 0.58 ;
      RECT 27.79 0.38 28.245 0.58 ;
      RECT 28.045 0.38 28.6 0.58 ;
      RECT 28.4 0.38 28.955 0.58 ;
      RECT 28.755 0.38 29.31 0.58 ;
      RECT 29.11 0.38 29.665 0.58 ;
      RECT 29.465 0.38 30.02 0.58 ;
      RECT 29.82 0.38 30.375 0.58 ;
      RECT 30.175 0.38 30.73 0.58 ;
      RECT 30.53 0.38 30.795 0.58 ;
      RECT 30.595 0.38 31.085 0.58 ;
      RECT 30.885 0.38 31.44 0.58 ;
      RECT 31.24 0.38 31.795 0.58 ;
      RECT 31.595 0.38 32.05 0.58 ;
      RECT 31.85 0.38 32.185 0.58 ;
      RECT 31.985 0.38 32.44 0.58 ;
      RECT 32.24 0.38 32.575 0.58 ;
      RECT 32.375 0.38 32.93 0.58 ;
      RECT 32.73 0.38 32.93 0.92 ;
    LAYER Metal1 ;
      RECT 27.095 2.1 27.255 2.6 ;
      RECT 27.095 1.76 27.255 2.26 ;
      RECT 27.095 1.42 27.255 1.92 ;
      RECT 27.095 1.08 27.255 1.58 ;
      RECT 27.095 0.74 27.255 1.24 ;
      RECT 28.725 1.42 28.985 1.58 ;
      RECT 28.42 1.42 28.935 1.58 ;
      RECT 28.42 1.08 28.58 1.58 ;
      RECT 28.065 1.08 28.58 1.24 ;
      RECT 27.81 1.08 28.225 1.24 ;
      RECT 27.605 1.08 27.97 1.24 ;
      RECT 27.605 0.74 27.765 1.24 ;
      RECT 27.35 0.74 27.765 0.9 ;
      RECT 27.095 0.74 27.51 0.9 ;
      RECT 25.67 2.415 25.96 2.625 ;
    LAYER Metal2 ;
      RECT 25.715 2.375 25.915 2.665 ;
      RECT 25.715 2.42 26.205 2.62 ;
      RECT 26.005 2.42 26.46 2.62 ;
      RECT 26.26 2.42 26.595 2.62 ;
      RECT 26.395 2.42 26.85 2.62 ;
      RECT 26.65 2.08 26.85 2.62 ;
      RECT 26.65 1.74 26.85 2.28 ;
    LAYER Metal1 ;
      RECT 26.605 1.735 26.895 1.945 ;
    LAYER Metal2 ;
      RECT 26.65 1.695 26.85 1.985 ;
    LAYER Metal1 ;
      RECT 26.62 1.76 26.88 1.92 ;
      RECT 25.67 0.715 25.96 0.925 ;
    LAYER Metal2 ;
      RECT 25.715 0.675 25.915 0.965 ;
      RECT 25.715 0.72 26.205 0.92 ;
      RECT 26.005 0.72 26.46 0.92 ;
      RECT 26.26 0.72 26.595 0.92 ;
      RECT 26.395 0.72 26.595 1.26 ;
      RECT 26.395 1.06 26.85 1.26 ;
      RECT 26.65 1.06 26.85 1.6 ;
      RECT 26.65 1.4 26.85 1.94 ;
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
      RECT 21.375 0.38 21.875 0.58 ;
      RECT 21.675 0.38 22.13 0.58 ;
      RECT 21.93 0.38 22.385 0.58 ;
      RECT 22.185 0.38 22.675 0.58 ;
      RECT 22.475 0.38 22.675 0.92 ;
      RECT 22.475 0.72 22.765 0.92 ;
      RECT 22.565 0.72 22.94 0.92 ;
      RECT 22.74 0.72 23.205 0.92 ;
      RECT 23.005 0.72 23.46 0.92 ;
      RECT 23.26 0.72 23.645 0.92 ;
      RECT 23.445 0.72 23.9 0.92 ;
      RECT 23.7 0.72 24.085 0.92 ;
      RECT 23.885 0.72 24.35 0.92 ;
      RECT 24.15 0.72 24.615 0.92 ;
      RECT 24.415 0.72 24.905 0.92 ;
      RECT 24.705 0.72 25.16 0.92 ;
      RECT 24.96 0.72 25.415 0.92 ;
      RECT 25.215 0.72 25.67 0.92 ;
      RECT 25.47 0.72 25.915 0.92 ;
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
      RECT 31.565 1.42 31.825 1.58 ;
      RECT 31.615 1.08 31.775 1.58 ;
      RECT 31.26 1.08 31.775 1.24 ;
      RECT 30.905 1.08 31.42 1.24 ;
      RECT 30.615 1.08 31.065 1.24 ;
      RECT 30.55 1.08 30.775 1.24 ;
      RECT 30.195 1.08 30.71 1.24 ;
      RECT 29.84 1.08 30.355 1.24 ;
      RECT 29.79 1.08 30.05 1.24 ;
      RECT 17.98 0.9 18.045 1.055 ;
      RECT 18.205 0.9 18.255 1.055 ;
      RECT 17.695 2.26 17.725 2.285 ;
      RECT 23.84 1.24 23.905 1.395 ;
      RECT 24.065 1.24 24.13 1.395 ;
      RECT 20.615 1.58 20.68 1.735 ;
      RECT 19.25 0.56 19.305 0.76 ;
      RECT 19.25 3.02 19.305 3.12 ;
      RECT 3.24 2.99 3.26 3.12 ;
      RECT 31.485 2.415 31.615 2.44 ;
      RECT 25.17 2.94 25.235 3.095 ;
      RECT 1.63 0.715 1.725 0.74 ;
      RECT 1.63 3.095 1.725 3.12 ;
      RECT 1.885 3.095 2.05 3.12 ;
      RECT 4.11 0.715 4.14 0.74 ;
      RECT 2.53 2.285 2.54 2.44 ;
      RECT 29.29 2.26 29.355 2.415 ;
      RECT 32.555 0.9 32.685 0.925 ;
      RECT 39.225 2.27 39.265 2.44 ;
      RECT 37.935 2.27 37.975 2.44 ;
      RECT 36.645 2.27 36.685 2.44 ;
      RECT 35.355 2.27 35.395 2.44 ;
    LAYER Metal2 ;
      RECT 2.295 2.035 2.35 2.08 ;
    LAYER Metal1 ;
      RECT 23.4 1.735 23.69 2.05 ;
      RECT 17.98 2.755 18.27 3.07 ;
      RECT 3.95 2.91 4.11 3.25 ;
      RECT 25.735 0.53 25.895 0.845 ;
      RECT 26.605 1.735 26.895 2.05 ;
      RECT 39.49 1.395 39.78 1.71 ;
      RECT 28 1.735 28.29 2.05 ;
      RECT 33.04 1.395 33.33 1.71 ;
      RECT 30.84 1.63 31.13 1.945 ;
  END
END usted_tedl_1

END LIBRARY

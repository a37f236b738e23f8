VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_tedl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_tedl_1 0 0 ;
  SIZE 41.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.29 2.755 25.79 2.965 ;
        RECT 25.05 2.78 25.475 2.94 ;
        RECT 25.05 2.78 25.21 3.28 ;
        RECT 24.785 3.12 25.21 3.28 ;
        RECT 24.72 3.095 25.01 3.305 ;
        RECT 5.245 1.735 5.535 1.945 ;
        RECT 5.26 1.76 5.52 1.92 ;
        RECT 25.81 2.78 26.07 2.94 ;
        RECT 25.605 2.78 26.02 2.94 ;
        RECT 25.21 2.94 25.29 2.965 ;
        RECT 25.01 3.095 25.05 3.12 ;
        RECT 5.245 1.735 5.535 2.05 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.18 1.735 4.56 1.945 ;
        RECT 4.155 1.76 4.415 1.92 ;
        RECT 5.8 1.42 6.06 1.58 ;
        RECT 5.85 1.08 6.01 1.58 ;
        RECT 5.595 1.08 6.01 1.24 ;
        RECT 5.31 1.08 5.755 1.24 ;
        RECT 5.055 1.08 5.47 1.24 ;
        RECT 4.765 1.08 5.215 1.24 ;
        RECT 4.63 1.08 4.925 1.24 ;
        RECT 4.375 1.08 4.79 1.24 ;
        RECT 4.375 1.08 4.535 1.58 ;
        RECT 4.375 1.42 4.535 1.92 ;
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
        RECT 0.465 2.44 0.88 2.6 ;
        RECT 0.72 2.1 0.88 2.6 ;
        RECT 0.72 2.1 1.095 2.26 ;
        RECT 0.935 2.1 1.35 2.26 ;
        RECT 1.14 2.1 1.4 2.26 ;
        RECT 0.175 0.74 0.335 1.24 ;
        RECT 0.175 1.08 0.335 1.58 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 0.175 1.76 0.335 2.26 ;
        RECT 0.175 2.1 0.335 2.6 ;
    END
  END Q
  PIN ERROR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.575 0.5 22.735 0.76 ;
        RECT 22.575 2.27 22.735 3.21 ;
        RECT 20.97 2.755 21.52 2.965 ;
        RECT 20.655 2.78 21.155 2.94 ;
        RECT 20.605 2.78 20.865 2.94 ;
        RECT 21.285 2.78 21.545 2.94 ;
        RECT 22.575 2.1 22.735 2.6 ;
        RECT 22.275 2.1 22.735 2.26 ;
        RECT 22.06 2.1 22.435 2.26 ;
        RECT 21.805 2.1 22.22 2.26 ;
        RECT 21.59 2.1 21.965 2.26 ;
        RECT 21.335 2.1 21.75 2.26 ;
        RECT 21.285 2.1 21.545 2.26 ;
        RECT 22.275 0.74 22.735 0.9 ;
        RECT 22.275 0.74 22.435 1.24 ;
        RECT 22.06 1.08 22.435 1.24 ;
        RECT 21.805 1.08 22.22 1.24 ;
        RECT 21.755 1.08 22.015 1.24 ;
    END
  END ERROR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 2.99 1.095 3.25 ;
        RECT 5.595 2.27 5.755 3.21 ;
        RECT 6.935 2.27 7.095 3.21 ;
        RECT 8.025 2.27 8.185 3.21 ;
        RECT 9.115 2.27 9.275 3.21 ;
        RECT 10.205 2.27 10.365 3.21 ;
        RECT 11.295 2.27 11.455 3.21 ;
        RECT 12.385 2.27 12.545 3.21 ;
        RECT 13.475 2.27 13.635 3.21 ;
        RECT 14.565 2.27 14.725 3.21 ;
        RECT 15.655 2.27 15.815 3.21 ;
        RECT 16.745 2.27 16.905 3.21 ;
        RECT 17.835 2.27 17.995 3.21 ;
        RECT 21.805 3.02 21.965 3.28 ;
        RECT 24.345 3.02 24.505 3.28 ;
        RECT 27.295 2.27 27.455 3.21 ;
        RECT 29.3 2.27 29.46 3.21 ;
        RECT 33.63 2.27 33.79 3.21 ;
        RECT 35.565 2.27 35.725 3.21 ;
        RECT 36.855 2.27 37.015 3.21 ;
        RECT 38.145 2.27 38.305 3.21 ;
        RECT 39.435 2.27 39.595 3.21 ;
        RECT 40.725 2.27 40.885 3.21 ;
        RECT 0 3.56 41.28 4 ;
        RECT 0.935 3.12 1.095 3.86 ;
        RECT 5.595 3.12 5.755 3.86 ;
        RECT 6.935 3.12 7.095 3.86 ;
        RECT 8.025 3.12 8.185 3.86 ;
        RECT 9.115 3.12 9.275 3.86 ;
        RECT 10.205 3.12 10.365 3.86 ;
        RECT 11.295 3.12 11.455 3.86 ;
        RECT 12.385 3.12 12.545 3.86 ;
        RECT 13.475 3.12 13.635 3.86 ;
        RECT 14.565 3.12 14.725 3.86 ;
        RECT 15.655 3.12 15.815 3.86 ;
        RECT 16.745 3.12 16.905 3.86 ;
        RECT 17.835 3.12 17.995 3.86 ;
        RECT 21.805 3.12 21.965 3.86 ;
        RECT 24.345 3.12 24.505 3.86 ;
        RECT 27.295 3.12 27.455 3.86 ;
        RECT 29.3 3.12 29.46 3.86 ;
        RECT 33.63 3.12 33.79 3.86 ;
        RECT 35.565 3.12 35.725 3.86 ;
        RECT 36.855 3.12 37.015 3.86 ;
        RECT 38.145 3.12 38.305 3.86 ;
        RECT 39.435 3.12 39.595 3.86 ;
        RECT 40.725 3.12 40.885 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 0.5 1.095 0.76 ;
        RECT 5.595 0.585 5.755 0.845 ;
        RECT 6.935 0.585 7.095 0.845 ;
        RECT 8.025 0.585 8.185 0.845 ;
        RECT 9.115 0.585 9.275 0.845 ;
        RECT 10.205 0.585 10.365 0.845 ;
        RECT 11.295 0.585 11.455 0.845 ;
        RECT 12.385 0.585 12.545 0.845 ;
        RECT 13.475 0.585 13.635 0.845 ;
        RECT 14.565 0.585 14.725 0.845 ;
        RECT 15.655 0.585 15.815 0.845 ;
        RECT 16.745 0.585 16.905 0.845 ;
        RECT 17.835 0.585 17.995 0.845 ;
        RECT 21.805 0.5 21.965 0.76 ;
        RECT 24.345 0.6 24.505 0.86 ;
        RECT 27.295 0.585 27.455 0.845 ;
        RECT 31.495 0.585 31.655 0.845 ;
        RECT 34.275 0.585 34.435 0.845 ;
        RECT 35.565 0.585 35.725 0.845 ;
        RECT 36.855 0.585 37.015 0.845 ;
        RECT 38.145 0.585 38.305 0.845 ;
        RECT 39.435 0.585 39.595 0.845 ;
        RECT 40.725 0.585 40.885 0.845 ;
        RECT 0 -0.22 41.28 0.22 ;
        RECT 0.935 -0.08 1.095 0.56 ;
        RECT 21.805 -0.08 21.965 0.56 ;
        RECT 9.115 0.4 9.275 0.9 ;
        RECT 9.115 -0.08 9.275 0.56 ;
        RECT 10.205 0.4 10.365 0.9 ;
        RECT 10.205 -0.08 10.365 0.56 ;
        RECT 11.295 0.4 11.455 0.9 ;
        RECT 11.295 -0.08 11.455 0.56 ;
        RECT 12.385 0.4 12.545 0.9 ;
        RECT 12.385 -0.08 12.545 0.56 ;
        RECT 13.475 0.4 13.635 0.9 ;
        RECT 13.475 -0.08 13.635 0.56 ;
        RECT 14.565 0.4 14.725 0.9 ;
        RECT 14.565 -0.08 14.725 0.56 ;
        RECT 15.655 0.4 15.815 0.9 ;
        RECT 15.655 -0.08 15.815 0.56 ;
        RECT 16.745 0.4 16.905 0.9 ;
        RECT 16.745 -0.08 16.905 0.56 ;
        RECT 17.835 0.4 17.995 0.9 ;
        RECT 17.835 -0.08 17.995 0.56 ;
        RECT 27.295 0.4 27.455 0.9 ;
        RECT 27.295 -0.08 27.455 0.56 ;
        RECT 35.565 0.4 35.725 0.9 ;
        RECT 35.565 -0.08 35.725 0.56 ;
        RECT 36.855 0.4 37.015 0.9 ;
        RECT 36.855 -0.08 37.015 0.56 ;
        RECT 38.145 0.4 38.305 0.9 ;
        RECT 38.145 -0.08 38.305 0.56 ;
        RECT 39.435 0.4 39.595 0.9 ;
        RECT 39.435 -0.08 39.595 0.56 ;
        RECT 40.725 0.4 40.885 0.9 ;
        RECT 40.725 -0.08 40.885 0.56 ;
        RECT 5.595 0.74 6.01 0.9 ;
        RECT 5.85 0.4 6.01 0.9 ;
        RECT 5.85 -0.08 6.01 0.56 ;
        RECT 34.275 0.74 34.69 0.9 ;
        RECT 34.53 0.4 34.69 0.9 ;
        RECT 34.53 -0.08 34.69 0.56 ;
        RECT 31.495 0.74 31.945 0.9 ;
        RECT 31.785 0.4 31.945 0.9 ;
        RECT 31.785 -0.08 31.945 0.56 ;
        RECT 8.025 0.4 8.185 0.9 ;
        RECT 8.025 -0.08 8.185 0.56 ;
        RECT 24.345 0.4 24.505 0.9 ;
        RECT 24.345 -0.08 24.505 0.56 ;
        RECT 6.935 0.4 7.095 0.9 ;
        RECT 6.935 -0.08 7.095 0.56 ;
        RECT 5.755 0.585 5.85 0.74 ;
        RECT 31.655 0.585 31.785 0.74 ;
        RECT 34.435 0.585 34.53 0.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.115 0.5 2.275 0.76 ;
      RECT 3.26 0.5 3.42 0.76 ;
      RECT 4.375 0.585 4.535 0.845 ;
      RECT 6.425 0.585 6.585 0.845 ;
      RECT 7.515 0.585 7.675 0.845 ;
      RECT 8.605 0.585 8.765 0.845 ;
      RECT 9.695 0.585 9.855 0.845 ;
      RECT 10.785 0.585 10.945 0.845 ;
      RECT 11.875 0.585 12.035 0.845 ;
      RECT 12.965 0.585 13.125 0.845 ;
      RECT 14.055 0.585 14.215 0.845 ;
      RECT 15.145 0.585 15.305 0.845 ;
      RECT 16.235 0.585 16.395 0.845 ;
      RECT 17.325 0.585 17.485 0.845 ;
      RECT 18.415 0.585 18.575 0.845 ;
      RECT 19.43 0.5 19.59 0.76 ;
      RECT 20.185 0.5 20.345 0.76 ;
      RECT 23.085 0.6 23.245 0.86 ;
      RECT 25.605 0.6 25.765 0.86 ;
      RECT 26.615 0.585 26.775 0.845 ;
      RECT 27.975 0.585 28.135 0.845 ;
      RECT 32.885 0.585 33.045 0.845 ;
      RECT 34.985 0.585 35.145 0.845 ;
      RECT 36.275 0.585 36.435 0.845 ;
      RECT 37.565 0.585 37.725 0.845 ;
      RECT 38.855 0.585 39.015 0.845 ;
      RECT 40.145 0.585 40.305 0.845 ;
      RECT 1.725 2.99 1.885 3.25 ;
      RECT 2.54 2.27 2.7 3.21 ;
      RECT 3.26 2.99 3.42 3.25 ;
      RECT 3.95 2.99 4.11 3.25 ;
      RECT 4.765 2.27 4.925 3.21 ;
      RECT 6.425 2.27 6.585 3.21 ;
      RECT 7.515 2.27 7.675 3.21 ;
      RECT 8.605 2.27 8.765 3.21 ;
      RECT 9.695 2.27 9.855 3.21 ;
      RECT 10.785 2.27 10.945 3.21 ;
      RECT 11.875 2.27 12.035 3.21 ;
      RECT 12.965 2.27 13.125 3.21 ;
      RECT 14.055 2.27 14.215 3.21 ;
      RECT 15.145 2.27 15.305 3.21 ;
      RECT 16.235 2.27 16.395 3.21 ;
      RECT 17.325 2.27 17.485 3.21 ;
      RECT 18.415 2.27 18.575 3.21 ;
      RECT 19.43 3.02 19.59 3.28 ;
      RECT 20.185 3.02 20.345 3.28 ;
      RECT 23.465 3.02 23.625 3.28 ;
      RECT 26.615 2.27 26.775 3.21 ;
      RECT 27.975 2.27 28.135 3.21 ;
      RECT 28.69 2.27 28.85 3.21 ;
      RECT 30.01 2.27 30.17 3.21 ;
      RECT 30.72 2.27 30.88 3.21 ;
      RECT 31.43 2.27 31.59 3.21 ;
      RECT 32.14 2.27 32.3 3.21 ;
      RECT 32.885 2.27 33.045 3.21 ;
      RECT 34.275 2.27 34.435 3.21 ;
      RECT 34.985 2.27 35.145 3.21 ;
      RECT 36.275 2.27 36.435 3.21 ;
      RECT 37.565 2.27 37.725 3.21 ;
      RECT 38.855 2.27 39.015 3.21 ;
      RECT 40.145 2.27 40.305 3.21 ;
      RECT 19.97 3.12 20.345 3.28 ;
      RECT 19.97 2.78 20.13 3.28 ;
      RECT 19.97 2.44 20.13 2.94 ;
      RECT 19.97 2.1 20.13 2.6 ;
      RECT 19.92 2.1 20.18 2.26 ;
      RECT 20.135 1.08 20.395 1.24 ;
      RECT 20.185 0.74 20.345 1.24 ;
      RECT 16.235 0.74 16.395 1.24 ;
      RECT 16.235 1.08 16.65 1.24 ;
      RECT 16.49 1.08 16.65 1.58 ;
      RECT 16.44 1.42 16.7 1.58 ;
      RECT 16.235 2.1 16.395 2.6 ;
      RECT 16.235 1.76 16.395 2.26 ;
      RECT 16.235 1.76 16.65 1.92 ;
      RECT 16.49 1.42 16.65 1.92 ;
      RECT 15.145 0.74 15.305 1.24 ;
      RECT 15.145 1.08 15.56 1.24 ;
      RECT 15.4 1.08 15.56 1.58 ;
      RECT 15.35 1.42 15.61 1.58 ;
      RECT 15.145 2.1 15.305 2.6 ;
      RECT 15.145 1.76 15.305 2.26 ;
      RECT 15.145 1.76 15.56 1.92 ;
      RECT 15.4 1.42 15.56 1.92 ;
      RECT 14.055 0.74 14.215 1.24 ;
      RECT 14.055 1.08 14.47 1.24 ;
      RECT 14.31 1.08 14.47 1.58 ;
      RECT 14.26 1.42 14.52 1.58 ;
      RECT 14.055 2.1 14.215 2.6 ;
      RECT 14.055 1.76 14.215 2.26 ;
      RECT 14.055 1.76 14.47 1.92 ;
      RECT 14.31 1.42 14.47 1.92 ;
      RECT 12.965 0.74 13.125 1.24 ;
      RECT 12.965 1.08 13.38 1.24 ;
      RECT 13.22 1.08 13.38 1.58 ;
      RECT 13.17 1.42 13.43 1.58 ;
      RECT 12.965 2.1 13.125 2.6 ;
      RECT 12.965 1.76 13.125 2.26 ;
      RECT 12.965 1.76 13.38 1.92 ;
      RECT 13.22 1.42 13.38 1.92 ;
      RECT 11.875 0.74 12.035 1.24 ;
      RECT 11.875 1.08 12.29 1.24 ;
      RECT 12.13 1.08 12.29 1.58 ;
      RECT 12.08 1.42 12.34 1.58 ;
      RECT 11.875 2.1 12.035 2.6 ;
      RECT 11.875 1.76 12.035 2.26 ;
      RECT 11.875 1.76 12.29 1.92 ;
      RECT 12.13 1.42 12.29 1.92 ;
      RECT 10.785 0.74 10.945 1.24 ;
      RECT 10.785 1.08 11.2 1.24 ;
      RECT 11.04 1.08 11.2 1.58 ;
      RECT 10.99 1.42 11.25 1.58 ;
      RECT 10.785 2.1 10.945 2.6 ;
      RECT 10.785 1.76 10.945 2.26 ;
      RECT 10.785 1.76 11.2 1.92 ;
      RECT 11.04 1.42 11.2 1.92 ;
      RECT 9.695 0.74 9.855 1.24 ;
      RECT 9.695 1.08 10.11 1.24 ;
      RECT 9.95 1.08 10.11 1.58 ;
      RECT 9.9 1.42 10.16 1.58 ;
      RECT 9.695 2.1 9.855 2.6 ;
      RECT 9.695 1.76 9.855 2.26 ;
      RECT 9.695 1.76 10.11 1.92 ;
      RECT 9.95 1.42 10.11 1.92 ;
      RECT 8.605 0.74 8.765 1.24 ;
      RECT 8.605 1.08 9.02 1.24 ;
      RECT 8.86 1.08 9.02 1.58 ;
      RECT 8.81 1.42 9.07 1.58 ;
      RECT 8.605 2.1 8.765 2.6 ;
      RECT 8.605 1.76 8.765 2.26 ;
      RECT 8.605 1.42 8.765 1.92 ;
      RECT 8.605 1.42 9.02 1.58 ;
      RECT 7.45 0.715 7.74 0.925 ;
    LAYER Metal2 ;
      RECT 7.495 0.675 7.695 0.965 ;
      RECT 7.495 0.72 7.95 0.92 ;
      RECT 7.75 0.72 7.95 1.26 ;
      RECT 7.75 1.06 7.95 1.6 ;
    LAYER Metal1 ;
      RECT 7.705 1.395 7.995 1.605 ;
    LAYER Metal2 ;
      RECT 7.75 1.355 7.95 1.645 ;
    LAYER Metal1 ;
      RECT 7.77 1.42 8.185 1.58 ;
      RECT 7.975 1.42 8.235 1.58 ;
      RECT 7.515 2.1 7.675 2.6 ;
      RECT 7.515 1.76 7.675 2.26 ;
      RECT 7.515 1.76 7.93 1.92 ;
      RECT 7.77 1.42 7.93 1.92 ;
      RECT 39.945 0.74 40.305 0.9 ;
      RECT 39.945 0.74 40.105 1.24 ;
      RECT 39.69 1.08 40.105 1.24 ;
      RECT 39.69 1.08 39.85 1.58 ;
      RECT 39.435 1.42 39.85 1.58 ;
      RECT 39.385 1.42 39.645 1.58 ;
      RECT 39.945 2.44 40.305 2.6 ;
      RECT 39.945 2.1 40.105 2.6 ;
      RECT 39.945 1.76 40.105 2.26 ;
      RECT 39.945 1.42 40.105 1.92 ;
      RECT 39.69 1.42 40.105 1.58 ;
      RECT 38.655 0.74 39.015 0.9 ;
      RECT 38.655 0.74 38.815 1.24 ;
      RECT 38.4 1.08 38.815 1.24 ;
      RECT 38.4 1.08 38.56 1.58 ;
      RECT 38.145 1.42 38.56 1.58 ;
      RECT 38.095 1.42 38.355 1.58 ;
      RECT 38.655 2.44 39.015 2.6 ;
      RECT 38.655 2.1 38.815 2.6 ;
      RECT 38.655 1.76 38.815 2.26 ;
      RECT 38.655 1.42 38.815 1.92 ;
      RECT 38.4 1.42 38.815 1.58 ;
      RECT 37.365 0.74 37.725 0.9 ;
      RECT 37.365 0.74 37.525 1.24 ;
      RECT 37.11 1.08 37.525 1.24 ;
      RECT 37.11 1.08 37.27 1.58 ;
      RECT 36.855 1.42 37.27 1.58 ;
      RECT 36.805 1.42 37.065 1.58 ;
      RECT 37.365 2.44 37.725 2.6 ;
      RECT 37.365 2.1 37.525 2.6 ;
      RECT 37.365 1.76 37.525 2.26 ;
      RECT 37.365 1.42 37.525 1.92 ;
      RECT 37.11 1.42 37.525 1.58 ;
      RECT 4.205 0.74 4.535 0.9 ;
      RECT 3.95 0.74 4.365 0.9 ;
      RECT 3.695 0.74 4.11 0.9 ;
      RECT 3.695 0.74 3.855 1.24 ;
      RECT 3.695 1.08 3.855 1.58 ;
      RECT 3.695 1.42 3.855 1.92 ;
      RECT 3.515 1.76 3.855 1.92 ;
      RECT 3.515 1.76 3.675 2.26 ;
      RECT 3.26 2.1 3.675 2.26 ;
      RECT 3.08 2.1 3.42 2.26 ;
      RECT 2.825 2.1 3.24 2.26 ;
      RECT 2.54 2.1 2.985 2.26 ;
      RECT 2.54 2.1 2.7 2.6 ;
      RECT 4.63 2.78 4.925 2.94 ;
      RECT 4.375 2.78 4.79 2.94 ;
      RECT 4.325 2.78 4.585 2.94 ;
      RECT 4.155 2.44 4.415 2.6 ;
      RECT 3.95 2.44 4.365 2.6 ;
      RECT 3.695 2.44 4.11 2.6 ;
      RECT 3.695 2.1 3.855 2.6 ;
      RECT 3.695 1.76 3.855 2.26 ;
      RECT 1.725 2.78 1.885 3.28 ;
      RECT 1.725 2.44 1.885 2.94 ;
      RECT 1.725 2.1 1.885 2.6 ;
      RECT 1.725 1.76 1.885 2.26 ;
      RECT 1.725 1.42 1.885 1.92 ;
      RECT 1.725 1.08 1.885 1.58 ;
      RECT 1.725 0.74 1.885 1.24 ;
      RECT 1.725 0.4 1.885 0.9 ;
      RECT 1.725 0.4 2.14 0.56 ;
      RECT 1.98 0.4 2.275 0.56 ;
      RECT 3.695 3.12 4.11 3.28 ;
      RECT 3.63 3.095 3.92 3.305 ;
    LAYER Metal2 ;
      RECT 3.675 3.055 3.875 3.345 ;
      RECT 3.495 3.1 3.875 3.3 ;
      RECT 3.495 2.76 3.695 3.3 ;
      RECT 3.495 2.42 3.695 2.96 ;
      RECT 3.24 2.42 3.695 2.62 ;
      RECT 3.06 2.42 3.44 2.62 ;
      RECT 2.805 2.42 3.26 2.62 ;
      RECT 2.52 2.42 3.005 2.62 ;
      RECT 2.35 2.42 2.72 2.62 ;
      RECT 2.095 2.42 2.55 2.62 ;
      RECT 1.96 2.42 2.295 2.62 ;
      RECT 1.705 2.42 2.16 2.62 ;
    LAYER Metal1 ;
      RECT 1.66 2.415 1.95 2.625 ;
    LAYER Metal2 ;
      RECT 1.705 2.375 1.905 2.665 ;
    LAYER Metal1 ;
      RECT 17.325 0.74 17.485 1.24 ;
      RECT 17.325 1.08 17.74 1.24 ;
      RECT 17.58 1.08 17.995 1.24 ;
      RECT 17.835 1.08 18.285 1.24 ;
      RECT 18.125 1.08 18.285 1.58 ;
      RECT 18.075 1.42 18.335 1.58 ;
      RECT 17.325 2.1 17.485 2.6 ;
      RECT 17.325 1.76 17.485 2.26 ;
      RECT 17.325 1.42 17.485 1.92 ;
      RECT 17.325 1.08 17.485 1.58 ;
      RECT 18.875 2.78 19.135 2.94 ;
      RECT 18.925 2.78 19.085 3.28 ;
      RECT 18.86 3.095 19.15 3.305 ;
    LAYER Metal2 ;
      RECT 18.905 3.055 19.105 3.345 ;
      RECT 18.65 3.1 19.105 3.3 ;
      RECT 18.395 3.1 18.85 3.3 ;
      RECT 18.105 3.1 18.595 3.3 ;
      RECT 17.815 3.1 18.305 3.3 ;
      RECT 17.56 3.1 18.015 3.3 ;
      RECT 17.305 3.1 17.76 3.3 ;
    LAYER Metal1 ;
      RECT 17.26 3.095 17.55 3.305 ;
    LAYER Metal2 ;
      RECT 17.305 3.055 17.505 3.345 ;
    LAYER Metal1 ;
      RECT 3.08 0.4 3.42 0.56 ;
      RECT 2.825 0.4 3.24 0.56 ;
      RECT 2.54 0.4 2.985 0.56 ;
      RECT 2.54 0.4 2.7 0.9 ;
      RECT 2.475 0.715 2.765 0.925 ;
    LAYER Metal2 ;
      RECT 2.52 0.675 2.72 0.965 ;
      RECT 2.52 0.72 2.72 1.26 ;
      RECT 2.35 1.06 2.72 1.26 ;
      RECT 2.095 1.06 2.55 1.26 ;
      RECT 1.96 1.06 2.295 1.26 ;
      RECT 1.705 1.06 2.16 1.26 ;
      RECT 1.385 1.06 1.905 1.26 ;
      RECT 1.17 1.06 1.585 1.26 ;
      RECT 1.17 1.06 1.37 1.6 ;
    LAYER Metal1 ;
      RECT 1.125 1.395 1.415 1.605 ;
    LAYER Metal2 ;
      RECT 1.17 1.355 1.37 1.645 ;
    LAYER Metal1 ;
      RECT 0.935 1.42 1.35 1.58 ;
      RECT 0.885 1.42 1.145 1.58 ;
      RECT 3.08 3.12 3.42 3.28 ;
      RECT 3.015 3.095 3.305 3.305 ;
    LAYER Metal2 ;
      RECT 3.06 3.055 3.26 3.345 ;
      RECT 2.805 3.1 3.26 3.3 ;
      RECT 2.52 3.1 3.005 3.3 ;
      RECT 2.35 3.1 2.72 3.3 ;
      RECT 2.095 3.1 2.55 3.3 ;
      RECT 1.96 3.1 2.295 3.3 ;
      RECT 1.705 3.1 2.16 3.3 ;
      RECT 1.385 3.1 1.905 3.3 ;
      RECT 1.17 3.1 1.585 3.3 ;
      RECT 1.17 2.76 1.37 3.3 ;
      RECT 1.17 2.42 1.37 2.96 ;
      RECT 1.17 2.08 1.37 2.62 ;
      RECT 1.17 1.74 1.37 2.28 ;
      RECT 1.17 1.4 1.37 1.94 ;
    LAYER Metal1 ;
      RECT 29.945 3.095 30.235 3.305 ;
    LAYER Metal2 ;
      RECT 29.99 3.055 30.19 3.345 ;
      RECT 29.635 3.1 30.19 3.3 ;
      RECT 29.28 3.1 29.835 3.3 ;
      RECT 28.925 3.1 29.48 3.3 ;
      RECT 28.67 3.1 29.125 3.3 ;
    LAYER Metal1 ;
      RECT 28.625 3.095 28.915 3.305 ;
    LAYER Metal2 ;
      RECT 28.67 3.055 28.87 3.345 ;
    LAYER Metal1 ;
      RECT 31.365 3.095 31.655 3.305 ;
    LAYER Metal2 ;
      RECT 31.41 3.055 31.61 3.345 ;
      RECT 31.055 3.1 31.61 3.3 ;
      RECT 30.7 3.1 31.255 3.3 ;
      RECT 30.345 3.1 30.9 3.3 ;
      RECT 29.99 3.1 30.545 3.3 ;
    LAYER Metal1 ;
      RECT 32.75 3.12 33.045 3.28 ;
      RECT 32.685 3.095 32.975 3.305 ;
    LAYER Metal2 ;
      RECT 32.73 3.055 32.93 3.345 ;
      RECT 32.475 3.1 32.93 3.3 ;
      RECT 32.12 3.1 32.675 3.3 ;
      RECT 31.765 3.1 32.32 3.3 ;
      RECT 31.475 3.1 31.965 3.3 ;
      RECT 31.41 3.1 31.675 3.3 ;
    LAYER Metal1 ;
      RECT 34.21 3.095 34.5 3.305 ;
    LAYER Metal2 ;
      RECT 34.255 3.055 34.455 3.345 ;
      RECT 33.965 3.1 34.455 3.3 ;
      RECT 33.61 3.1 34.165 3.3 ;
      RECT 33.255 3.1 33.81 3.3 ;
      RECT 33.12 3.1 33.455 3.3 ;
      RECT 33.12 2.76 33.32 3.3 ;
    LAYER Metal1 ;
      RECT 33.075 2.755 33.365 2.965 ;
    LAYER Metal2 ;
      RECT 33.12 2.715 33.32 3.005 ;
    LAYER Metal1 ;
      RECT 32.885 2.78 33.3 2.94 ;
      RECT 34.785 2.44 35.145 2.6 ;
      RECT 34.72 2.415 35.01 2.625 ;
    LAYER Metal2 ;
      RECT 34.765 2.375 34.965 2.665 ;
      RECT 34.51 2.42 34.965 2.62 ;
      RECT 34.51 2.08 34.71 2.62 ;
      RECT 34.255 2.08 34.71 2.28 ;
      RECT 33.965 2.08 34.455 2.28 ;
      RECT 33.61 2.08 34.165 2.28 ;
      RECT 33.255 2.08 33.81 2.28 ;
      RECT 33.12 2.08 33.455 2.28 ;
      RECT 32.865 2.08 33.32 2.28 ;
      RECT 32.865 1.74 33.065 2.28 ;
      RECT 32.73 1.74 33.065 1.94 ;
      RECT 32.475 1.74 32.93 1.94 ;
      RECT 32.12 1.74 32.675 1.94 ;
      RECT 31.765 1.74 32.32 1.94 ;
    LAYER Metal1 ;
      RECT 31.72 1.735 32.01 1.945 ;
    LAYER Metal2 ;
      RECT 31.765 1.695 31.965 1.985 ;
    LAYER Metal1 ;
      RECT 31.735 1.76 31.995 1.92 ;
      RECT 34.985 0.74 35.145 1.24 ;
      RECT 34.985 1.08 35.435 1.24 ;
      RECT 35.275 1.08 35.435 1.58 ;
      RECT 35.275 1.42 35.435 1.92 ;
      RECT 34.985 1.76 35.435 1.92 ;
      RECT 34.985 1.76 35.145 2.26 ;
      RECT 34.985 2.1 35.145 2.6 ;
      RECT 6.36 0.715 6.65 0.925 ;
    LAYER Metal2 ;
      RECT 6.405 0.675 6.605 0.965 ;
      RECT 6.405 0.38 6.605 0.92 ;
      RECT 6.115 0.38 6.605 0.58 ;
      RECT 5.83 0.38 6.315 0.58 ;
      RECT 5.575 0.38 6.03 0.58 ;
      RECT 5.29 0.38 5.775 0.58 ;
      RECT 5.035 0.38 5.49 0.58 ;
      RECT 4.745 0.38 5.235 0.58 ;
      RECT 4.61 0.38 4.945 0.58 ;
      RECT 4.355 0.38 4.81 0.58 ;
      RECT 4.185 0.38 4.555 0.58 ;
      RECT 3.93 0.38 4.385 0.58 ;
      RECT 3.675 0.38 4.13 0.58 ;
      RECT 3.495 0.38 3.875 0.58 ;
      RECT 3.24 0.38 3.695 0.58 ;
      RECT 3.06 0.38 3.44 0.58 ;
      RECT 3.06 0.38 3.26 0.92 ;
      RECT 3.06 0.72 3.26 1.26 ;
      RECT 3.06 1.06 3.26 1.6 ;
    LAYER Metal1 ;
      RECT 3.015 1.395 3.305 1.605 ;
    LAYER Metal2 ;
      RECT 3.06 1.355 3.26 1.645 ;
    LAYER Metal1 ;
      RECT 3.03 1.42 3.29 1.58 ;
      RECT 6.63 1.42 6.89 1.58 ;
      RECT 6.615 1.395 6.905 1.605 ;
    LAYER Metal2 ;
      RECT 6.66 1.355 6.86 1.645 ;
      RECT 6.66 1.06 6.86 1.6 ;
      RECT 6.66 0.72 6.86 1.26 ;
      RECT 6.66 0.38 6.86 0.92 ;
      RECT 6.405 0.38 6.86 0.58 ;
    LAYER Metal1 ;
      RECT 6.425 2.1 6.585 2.6 ;
      RECT 6.425 1.76 6.585 2.26 ;
      RECT 6.425 1.76 6.84 1.92 ;
      RECT 6.63 1.76 6.89 1.92 ;
      RECT 26.615 0.74 27.065 0.9 ;
      RECT 26.905 0.74 27.065 1.24 ;
      RECT 26.905 1.08 27.32 1.24 ;
      RECT 27.16 1.08 27.455 1.24 ;
      RECT 27.295 1.08 27.455 1.58 ;
      RECT 27.295 1.42 27.455 1.92 ;
      RECT 27.295 1.76 27.71 1.92 ;
      RECT 27.5 1.76 27.76 1.92 ;
      RECT 26.615 2.1 26.775 2.6 ;
      RECT 26.615 1.76 26.775 2.26 ;
      RECT 26.615 1.42 26.775 1.92 ;
      RECT 26.615 1.08 26.775 1.58 ;
      RECT 26.615 1.08 27.065 1.24 ;
      RECT 32.445 1.42 32.705 1.58 ;
      RECT 32.495 1.08 32.655 1.58 ;
      RECT 32.14 1.08 32.655 1.24 ;
      RECT 31.785 1.08 32.3 1.24 ;
      RECT 31.495 1.08 31.945 1.24 ;
      RECT 31.43 1.08 31.655 1.24 ;
      RECT 31.075 1.08 31.59 1.24 ;
      RECT 31.025 1.08 31.285 1.24 ;
      RECT 23.085 0.74 23.245 1.24 ;
      RECT 22.83 1.08 23.245 1.24 ;
      RECT 22.83 1.08 22.99 1.58 ;
      RECT 22.78 1.42 23.04 1.58 ;
      RECT 25.315 0.74 25.765 0.9 ;
      RECT 25.05 0.74 25.475 0.9 ;
      RECT 24.785 0.74 25.21 0.9 ;
      RECT 24.72 0.715 25.01 0.925 ;
    LAYER Metal2 ;
      RECT 24.765 0.675 24.965 0.965 ;
      RECT 24.58 0.72 24.965 0.92 ;
      RECT 24.325 0.72 24.78 0.92 ;
      RECT 24.14 0.72 24.525 0.92 ;
      RECT 23.885 0.72 24.34 0.92 ;
    LAYER Metal1 ;
      RECT 23.84 0.715 24.13 0.925 ;
    LAYER Metal2 ;
      RECT 23.885 0.675 24.085 0.965 ;
    LAYER Metal1 ;
      RECT 23.905 0.4 24.065 0.9 ;
      RECT 23.64 0.4 24.065 0.56 ;
      RECT 23.465 0.4 23.8 0.56 ;
      RECT 23.375 0.4 23.625 0.56 ;
      RECT 23.085 0.4 23.535 0.56 ;
      RECT 23.085 0.4 23.245 0.9 ;
      RECT 23.465 3.12 23.8 3.28 ;
      RECT 23.64 3.12 24.065 3.28 ;
      RECT 23.905 2.78 24.065 3.28 ;
      RECT 23.905 2.44 24.065 2.94 ;
      RECT 23.905 2.1 24.065 2.6 ;
      RECT 23.905 1.76 24.065 2.26 ;
      RECT 23.905 1.42 24.065 1.92 ;
      RECT 23.905 1.08 24.065 1.58 ;
      RECT 23.905 0.74 24.065 1.24 ;
      RECT 19.43 0.74 19.59 1.24 ;
      RECT 19.43 1.08 19.59 1.58 ;
      RECT 19.43 1.42 19.59 1.92 ;
      RECT 19.43 1.76 19.875 1.92 ;
      RECT 19.715 1.76 20.13 1.92 ;
      RECT 19.97 1.76 20.345 1.92 ;
      RECT 20.185 1.76 20.6 1.92 ;
      RECT 20.44 1.76 20.815 1.92 ;
      RECT 20.655 1.76 21.155 1.92 ;
      RECT 20.995 1.76 21.495 1.92 ;
      RECT 21.335 1.76 21.75 1.92 ;
      RECT 21.59 1.76 21.965 1.92 ;
      RECT 21.805 1.76 22.22 1.92 ;
      RECT 22.01 1.76 22.27 1.92 ;
      RECT 19.43 2.78 19.59 3.28 ;
      RECT 19.43 2.44 19.59 2.94 ;
      RECT 19.43 2.1 19.59 2.6 ;
      RECT 19.43 1.76 19.59 2.26 ;
      RECT 18.415 0.74 18.83 0.9 ;
      RECT 18.67 0.74 19.085 0.9 ;
      RECT 18.86 0.715 19.15 0.925 ;
    LAYER Metal2 ;
      RECT 18.905 0.675 19.105 0.965 ;
      RECT 18.905 0.72 19.36 0.92 ;
      RECT 19.16 0.72 19.61 0.92 ;
      RECT 19.41 0.72 19.895 0.92 ;
      RECT 19.695 0.72 20.15 0.92 ;
      RECT 19.95 0.72 20.365 0.92 ;
      RECT 20.165 0.72 20.62 0.92 ;
      RECT 20.42 0.72 20.835 0.92 ;
      RECT 20.635 0.72 21.175 0.92 ;
      RECT 20.975 0.72 21.515 0.92 ;
      RECT 21.315 0.72 21.77 0.92 ;
      RECT 21.57 0.72 21.985 0.92 ;
      RECT 21.785 0.72 22.24 0.92 ;
      RECT 22.04 0.72 22.455 0.92 ;
      RECT 22.255 0.72 22.755 0.92 ;
      RECT 22.555 0.72 23.01 0.92 ;
      RECT 22.81 0.72 23.265 0.92 ;
      RECT 23.065 0.72 23.555 0.92 ;
      RECT 23.355 0.72 23.645 0.92 ;
      RECT 23.445 0.72 23.645 1.26 ;
      RECT 23.445 1.06 23.645 1.6 ;
      RECT 23.445 1.4 23.82 1.6 ;
      RECT 23.62 1.4 24.085 1.6 ;
      RECT 23.885 1.4 24.34 1.6 ;
      RECT 24.14 1.4 24.525 1.6 ;
    LAYER Metal1 ;
      RECT 24.28 1.395 24.57 1.605 ;
    LAYER Metal2 ;
      RECT 24.325 1.355 24.525 1.645 ;
    LAYER Metal1 ;
      RECT 24.295 1.42 24.555 1.58 ;
      RECT 18.415 2.44 18.83 2.6 ;
      RECT 18.67 2.1 18.83 2.6 ;
      RECT 18.67 1.76 18.83 2.26 ;
      RECT 18.67 1.42 18.83 1.92 ;
      RECT 18.67 1.08 18.83 1.58 ;
      RECT 18.67 0.74 18.83 1.24 ;
      RECT 18.875 0.74 19.135 0.9 ;
      RECT 36.075 0.74 36.435 0.9 ;
      RECT 36.075 0.74 36.235 1.24 ;
      RECT 36.075 1.08 36.235 1.58 ;
      RECT 36.025 1.42 36.285 1.58 ;
      RECT 36.075 2.44 36.435 2.6 ;
      RECT 36.075 2.1 36.235 2.6 ;
      RECT 36.075 1.76 36.235 2.26 ;
      RECT 36.075 1.42 36.235 1.92 ;
      RECT 28.435 1.76 28.695 1.92 ;
      RECT 28.485 1.42 28.645 1.92 ;
      RECT 28.42 1.395 28.71 1.605 ;
    LAYER Metal2 ;
      RECT 28.465 1.355 28.665 1.645 ;
      RECT 28.465 1.06 28.665 1.6 ;
      RECT 28.465 0.72 28.665 1.26 ;
      RECT 28.465 0.38 28.665 0.92 ;
      RECT 28.465 0.38 28.87 0.58 ;
      RECT 28.67 0.38 29.125 0.58 ;
      RECT 28.925 0.38 29.48 0.58 ;
      RECT 29.28 0.38 29.835 0.58 ;
      RECT 29.635 0.38 30.19 0.58 ;
      RECT 29.99 0.38 30.545 0.58 ;
      RECT 30.345 0.38 30.9 0.58 ;
      RECT 30.7 0.38 31.255 0.58 ;
      RECT 31.055 0.38 31.61 0.58 ;
      RECT 31.41 0.38 31.675 0.58 ;
      RECT 31.475 0.38 31.965 0.58 ;
      RECT 31.765 0.38 32.32 0.58 ;
      RECT 32.12 0.38 32.675 0.58 ;
      RECT 32.475 0.38 32.93 0.58 ;
      RECT 32.73 0.38 33.065 0.58 ;
      RECT 32.865 0.38 33.32 0.58 ;
      RECT 33.12 0.38 33.455 0.58 ;
      RECT 33.255 0.38 33.81 0.58 ;
      RECT 33.61 0.38 34.165 0.58 ;
      RECT 33.965 0.38 34.455 0.58 ;
      RECT 34.255 0.38 34.71 0.58 ;
      RECT 34.51 0.38 34.965 0.58 ;
      RECT 34.765 0.38 35.165 0.58 ;
      RECT 34.965 0.38 35.455 0.58 ;
      RECT 35.255 0.38 35.745 0.58 ;
      RECT 35.545 0.38 36 0.58 ;
      RECT 35.8 0.38 36.255 0.58 ;
      RECT 36.055 0.38 36.255 0.92 ;
    LAYER Metal1 ;
      RECT 36.01 0.715 36.3 0.925 ;
    LAYER Metal2 ;
      RECT 36.055 0.675 36.255 0.965 ;
    LAYER Metal1 ;
      RECT 26.065 1.08 26.325 1.24 ;
      RECT 26.115 1.08 26.275 1.58 ;
      RECT 26.05 1.395 26.34 1.605 ;
    LAYER Metal2 ;
      RECT 26.095 1.355 26.295 1.645 ;
      RECT 26.095 1.4 26.55 1.6 ;
      RECT 26.35 1.4 26.795 1.6 ;
      RECT 26.595 1.4 27.085 1.6 ;
      RECT 26.885 1.4 27.34 1.6 ;
      RECT 27.14 1.4 27.475 1.6 ;
      RECT 27.275 1.4 27.475 1.94 ;
      RECT 27.275 1.74 27.73 1.94 ;
      RECT 27.53 1.74 27.73 2.28 ;
      RECT 27.53 2.08 27.865 2.28 ;
      RECT 27.665 2.08 28.155 2.28 ;
      RECT 27.955 2.08 28.41 2.28 ;
      RECT 28.21 2.08 28.665 2.28 ;
      RECT 28.465 2.08 28.87 2.28 ;
      RECT 28.67 2.08 29.125 2.28 ;
      RECT 28.925 2.08 29.48 2.28 ;
      RECT 29.28 2.08 29.835 2.28 ;
      RECT 29.635 2.08 30.19 2.28 ;
      RECT 29.99 2.08 30.545 2.28 ;
      RECT 30.345 2.08 30.9 2.28 ;
    LAYER Metal1 ;
      RECT 30.655 2.075 30.945 2.285 ;
    LAYER Metal2 ;
      RECT 30.7 2.035 30.9 2.325 ;
    LAYER Metal1 ;
      RECT 30.72 2.1 30.88 2.6 ;
      RECT 23.035 2.1 23.295 2.26 ;
      RECT 23.02 2.075 23.31 2.285 ;
    LAYER Metal2 ;
      RECT 23.065 2.035 23.265 2.325 ;
      RECT 23.065 2.08 23.555 2.28 ;
      RECT 23.355 2.08 23.645 2.28 ;
      RECT 23.445 2.08 23.82 2.28 ;
      RECT 23.62 2.08 24.085 2.28 ;
      RECT 23.885 2.08 24.34 2.28 ;
      RECT 24.14 2.08 24.525 2.28 ;
      RECT 24.325 2.08 24.78 2.28 ;
      RECT 24.58 2.08 24.965 2.28 ;
      RECT 24.765 2.08 25.23 2.28 ;
      RECT 25.03 2.08 25.495 2.28 ;
      RECT 25.295 2.08 25.785 2.28 ;
      RECT 25.585 2.08 26.04 2.28 ;
      RECT 25.84 2.08 26.295 2.28 ;
      RECT 26.095 1.74 26.295 2.28 ;
      RECT 26.095 1.4 26.295 1.94 ;
    LAYER Metal1 ;
      RECT 32.075 2.415 32.365 2.625 ;
    LAYER Metal2 ;
      RECT 32.12 2.375 32.32 2.665 ;
      RECT 31.765 2.42 32.32 2.62 ;
      RECT 31.475 2.42 31.965 2.62 ;
      RECT 31.41 2.42 31.675 2.62 ;
      RECT 31.055 2.42 31.61 2.62 ;
      RECT 31.055 2.08 31.255 2.62 ;
      RECT 30.7 2.08 31.255 2.28 ;
    LAYER Metal1 ;
      RECT 32.885 0.74 33.045 1.24 ;
      RECT 32.885 1.08 33.045 1.58 ;
      RECT 32.885 1.42 33.045 1.92 ;
      RECT 32.75 1.76 33.045 1.92 ;
      RECT 32.495 1.76 32.91 1.92 ;
      RECT 32.495 1.76 32.655 2.26 ;
      RECT 32.495 2.1 32.655 2.6 ;
      RECT 32.14 2.44 32.655 2.6 ;
      RECT 40.385 1.76 40.645 1.92 ;
      RECT 40.37 1.735 40.66 1.945 ;
    LAYER Metal2 ;
      RECT 40.415 1.695 40.615 1.985 ;
      RECT 40.125 1.74 40.615 1.94 ;
      RECT 39.925 1.74 40.325 1.94 ;
      RECT 39.67 1.74 40.125 1.94 ;
      RECT 39.415 1.74 39.87 1.94 ;
      RECT 39.125 1.74 39.615 1.94 ;
      RECT 38.835 1.74 39.325 1.94 ;
      RECT 38.635 1.74 39.035 1.94 ;
      RECT 38.38 1.74 38.835 1.94 ;
      RECT 38.125 1.74 38.58 1.94 ;
      RECT 37.835 1.74 38.325 1.94 ;
      RECT 37.545 1.74 38.035 1.94 ;
      RECT 37.345 1.74 37.745 1.94 ;
      RECT 37.09 1.74 37.545 1.94 ;
      RECT 36.835 1.74 37.29 1.94 ;
      RECT 36.545 1.74 37.035 1.94 ;
      RECT 36.255 1.74 36.745 1.94 ;
      RECT 36.055 1.74 36.455 1.94 ;
      RECT 36.055 1.4 36.255 1.94 ;
      RECT 35.8 1.4 36.255 1.6 ;
      RECT 35.545 1.4 36 1.6 ;
      RECT 35.255 1.4 35.745 1.6 ;
      RECT 34.965 1.4 35.455 1.6 ;
      RECT 34.765 1.4 35.165 1.6 ;
      RECT 34.51 1.4 34.965 1.6 ;
      RECT 34.255 1.4 34.71 1.6 ;
      RECT 33.965 1.4 34.455 1.6 ;
      RECT 33.61 1.4 34.165 1.6 ;
    LAYER Metal1 ;
      RECT 33.565 1.395 33.855 1.605 ;
    LAYER Metal2 ;
      RECT 33.61 1.355 33.81 1.645 ;
    LAYER Metal1 ;
      RECT 33.275 1.42 33.79 1.58 ;
      RECT 33.225 1.42 33.485 1.58 ;
      RECT 27.975 0.74 28.39 0.9 ;
      RECT 28.23 0.74 28.645 0.9 ;
      RECT 28.485 0.74 28.85 0.9 ;
      RECT 28.69 0.74 29.105 0.9 ;
      RECT 28.945 0.74 29.46 0.9 ;
      RECT 29.3 0.74 29.815 0.9 ;
      RECT 29.655 0.74 30.17 0.9 ;
      RECT 30.01 0.74 30.525 0.9 ;
      RECT 30.365 0.74 30.525 1.24 ;
      RECT 30.3 1.055 30.59 1.265 ;
    LAYER Metal2 ;
      RECT 30.345 1.015 30.545 1.305 ;
      RECT 30.345 1.06 30.9 1.26 ;
      RECT 30.7 1.06 31.255 1.26 ;
      RECT 31.055 1.06 31.61 1.26 ;
      RECT 31.41 1.06 31.675 1.26 ;
      RECT 31.475 1.06 31.965 1.26 ;
      RECT 31.765 1.06 32.32 1.26 ;
      RECT 32.12 1.06 32.675 1.26 ;
      RECT 32.475 1.06 32.93 1.26 ;
      RECT 32.73 1.06 33.065 1.26 ;
      RECT 32.865 1.06 33.32 1.26 ;
      RECT 33.12 1.06 33.455 1.26 ;
      RECT 33.255 1.06 33.81 1.26 ;
      RECT 33.61 1.06 33.81 1.6 ;
    LAYER Metal1 ;
      RECT 27.975 2.1 28.135 2.6 ;
      RECT 27.975 1.76 28.135 2.26 ;
      RECT 27.975 1.42 28.135 1.92 ;
      RECT 27.975 1.08 28.135 1.58 ;
      RECT 27.975 0.74 28.135 1.24 ;
      RECT 29.605 1.08 29.865 1.24 ;
      RECT 29.655 0.74 29.815 1.24 ;
    LAYER Metal2 ;
      RECT 24.765 3.055 24.965 3.345 ;
      RECT 24.58 3.1 24.965 3.3 ;
      RECT 24.325 3.1 24.78 3.3 ;
      RECT 24.14 3.1 24.525 3.3 ;
      RECT 23.885 3.1 24.34 3.3 ;
      RECT 23.62 3.1 24.085 3.3 ;
      RECT 23.62 2.76 23.82 3.3 ;
      RECT 23.445 2.76 23.82 2.96 ;
      RECT 23.355 2.76 23.645 2.96 ;
      RECT 23.065 2.76 23.555 2.96 ;
      RECT 22.81 2.76 23.265 2.96 ;
      RECT 22.555 2.76 23.01 2.96 ;
      RECT 22.255 2.76 22.755 2.96 ;
      RECT 22.04 2.76 22.455 2.96 ;
      RECT 22.04 2.42 22.24 2.96 ;
      RECT 22.04 2.08 22.24 2.62 ;
      RECT 22.04 1.74 22.24 2.28 ;
      RECT 21.785 1.74 22.24 1.94 ;
      RECT 21.57 1.74 21.985 1.94 ;
      RECT 21.315 1.74 21.77 1.94 ;
      RECT 20.975 1.74 21.515 1.94 ;
      RECT 20.635 1.74 21.175 1.94 ;
      RECT 20.42 1.74 20.835 1.94 ;
      RECT 20.165 1.74 20.62 1.94 ;
      RECT 19.95 1.74 20.365 1.94 ;
      RECT 19.695 1.74 20.15 1.94 ;
      RECT 19.41 1.74 19.895 1.94 ;
      RECT 19.16 1.74 19.61 1.94 ;
      RECT 18.905 1.74 19.36 1.94 ;
      RECT 18.65 1.74 19.105 1.94 ;
      RECT 18.395 1.74 18.85 1.94 ;
      RECT 18.105 1.74 18.595 1.94 ;
      RECT 17.815 1.74 18.305 1.94 ;
      RECT 17.56 1.74 18.015 1.94 ;
      RECT 17.305 1.74 17.76 1.94 ;
      RECT 17.015 1.74 17.505 1.94 ;
      RECT 16.725 1.74 17.215 1.94 ;
      RECT 16.47 1.74 16.925 1.94 ;
      RECT 16.215 1.74 16.67 1.94 ;
      RECT 15.925 1.74 16.415 1.94 ;
      RECT 15.635 1.74 16.125 1.94 ;
      RECT 15.38 1.74 15.835 1.94 ;
      RECT 15.125 1.74 15.58 1.94 ;
      RECT 14.835 1.74 15.325 1.94 ;
      RECT 14.545 1.74 15.035 1.94 ;
      RECT 14.29 1.74 14.745 1.94 ;
      RECT 14.035 1.74 14.49 1.94 ;
      RECT 13.745 1.74 14.235 1.94 ;
      RECT 13.455 1.74 13.945 1.94 ;
      RECT 13.2 1.74 13.655 1.94 ;
      RECT 12.945 1.74 13.4 1.94 ;
      RECT 12.655 1.74 13.145 1.94 ;
      RECT 12.365 1.74 12.855 1.94 ;
      RECT 12.11 1.74 12.565 1.94 ;
      RECT 11.855 1.74 12.31 1.94 ;
      RECT 11.565 1.74 12.055 1.94 ;
      RECT 11.275 1.74 11.765 1.94 ;
      RECT 11.02 1.74 11.475 1.94 ;
      RECT 10.765 1.74 11.22 1.94 ;
      RECT 10.475 1.74 10.965 1.94 ;
      RECT 10.185 1.74 10.675 1.94 ;
      RECT 9.93 1.74 10.385 1.94 ;
      RECT 9.675 1.74 10.13 1.94 ;
      RECT 9.385 1.74 9.875 1.94 ;
      RECT 9.095 1.74 9.585 1.94 ;
      RECT 9.095 1.74 9.295 2.28 ;
      RECT 9.095 2.08 9.295 2.62 ;
      RECT 9.095 2.42 9.295 2.96 ;
      RECT 8.84 2.76 9.295 2.96 ;
      RECT 8.585 2.76 9.04 2.96 ;
      RECT 8.295 2.76 8.785 2.96 ;
      RECT 8.005 2.76 8.495 2.96 ;
      RECT 7.75 2.76 8.205 2.96 ;
      RECT 7.495 2.76 7.95 2.96 ;
      RECT 7.205 2.76 7.695 2.96 ;
      RECT 7.205 2.42 7.405 2.96 ;
      RECT 6.915 2.42 7.405 2.62 ;
      RECT 6.66 2.42 7.115 2.62 ;
      RECT 6.405 2.42 6.86 2.62 ;
      RECT 6.115 2.42 6.605 2.62 ;
      RECT 5.83 2.42 6.315 2.62 ;
      RECT 5.575 2.42 6.03 2.62 ;
      RECT 5.29 2.42 5.775 2.62 ;
      RECT 5.29 2.08 5.49 2.62 ;
      RECT 5.29 1.74 5.49 2.28 ;
      RECT 5.29 1.695 5.49 1.985 ;
    LAYER Metal1 ;
      RECT 7.705 1.605 7.77 1.76 ;
      RECT 6.615 1.605 6.89 1.76 ;
      RECT 18.83 0.9 18.86 0.925 ;
      RECT 18.575 2.27 18.67 2.44 ;
      RECT 18.875 2.94 18.925 3.095 ;
      RECT 19.085 2.94 19.135 3.095 ;
      RECT 23.84 0.56 23.905 0.715 ;
      RECT 20.13 3.02 20.185 3.12 ;
      RECT 2.7 0.56 2.765 0.715 ;
      RECT 26.065 1.24 26.115 1.395 ;
      RECT 26.275 1.24 26.325 1.395 ;
      RECT 32.365 2.415 32.495 2.44 ;
      RECT 3.92 3.095 3.95 3.12 ;
      RECT 33.045 2.755 33.075 2.78 ;
      RECT 33.045 2.94 33.075 2.965 ;
      RECT 3.675 1.92 3.695 2.26 ;
      RECT 30.3 0.9 30.365 1.055 ;
      RECT 40.105 2.27 40.145 2.44 ;
      RECT 38.815 2.27 38.855 2.44 ;
      RECT 37.525 2.27 37.565 2.44 ;
      RECT 28.435 1.605 28.485 1.76 ;
      RECT 28.645 1.605 28.695 1.76 ;
      RECT 36.235 2.27 36.275 2.44 ;
    LAYER Metal2 ;
      RECT 7.695 0.92 7.75 0.965 ;
      RECT 6.605 0.58 6.66 0.965 ;
      RECT 30.9 2.28 31.055 2.325 ;
      RECT 32.93 3.055 33.12 3.3 ;
      RECT 34.71 2.375 34.765 2.42 ;
    LAYER Metal1 ;
      RECT 7.515 0.53 7.675 0.845 ;
      RECT 6.425 0.53 6.585 0.845 ;
      RECT 3.015 1.395 3.305 1.71 ;
      RECT 24.28 1.395 24.57 1.71 ;
      RECT 23.02 2.075 23.31 2.39 ;
      RECT 40.37 1.735 40.66 2.05 ;
      RECT 31.72 1.735 32.01 2.05 ;
  END
END usted_tedl_1

END LIBRARY

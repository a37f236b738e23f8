VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_tedl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_tedl_1 0 0 ;
  SIZE 45.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.47 2.755 29.935 2.965 ;
        RECT 29.205 2.78 29.655 2.94 ;
        RECT 28.94 2.78 29.365 2.94 ;
        RECT 28.875 2.755 29.165 2.965 ;
        RECT 6.44 1.735 6.73 1.945 ;
        RECT 6.455 1.76 6.715 1.92 ;
        RECT 29.955 2.1 30.215 2.26 ;
        RECT 29.75 2.1 30.165 2.26 ;
        RECT 29.75 2.1 29.91 2.6 ;
        RECT 29.75 2.44 29.91 2.94 ;
        RECT 6.44 1.735 6.73 2.05 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.63 1.735 6.01 1.945 ;
        RECT 5.605 1.76 5.865 1.92 ;
        RECT 7.25 1.42 7.51 1.58 ;
        RECT 7.235 1.395 7.525 1.605 ;
        RECT 6.15 1.055 6.44 1.265 ;
        RECT 6.08 1.08 6.375 1.24 ;
        RECT 6.08 1.08 6.24 1.58 ;
        RECT 5.825 1.42 6.24 1.58 ;
        RECT 5.825 1.42 5.985 1.92 ;
        RECT 5.985 1.58 6.01 1.735 ;
        RECT 7.235 1.395 7.525 1.71 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.585 0.335 0.845 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 0.15 1.055 0.65 1.265 ;
        RECT 0.175 1.08 0.335 1.58 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 0.175 1.76 0.335 2.26 ;
        RECT 0.175 2.1 0.335 2.6 ;
        RECT 0.175 0.74 0.335 1.24 ;
    END
  END Q
  PIN ERROR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.875 0.585 21.035 0.845 ;
        RECT 22.035 0.585 22.195 0.845 ;
        RECT 20.875 2.27 21.035 3.21 ;
        RECT 22.035 2.27 22.195 3.21 ;
        RECT 20.85 1.055 21.35 1.265 ;
        RECT 20.875 1.08 21.035 1.58 ;
        RECT 20.875 1.42 21.035 1.92 ;
        RECT 20.875 1.76 21.035 2.26 ;
        RECT 20.875 2.1 21.035 2.6 ;
        RECT 20.875 0.74 21.035 1.24 ;
        RECT 22.035 0.74 22.195 1.24 ;
        RECT 21.745 1.08 22.195 1.24 ;
        RECT 21.455 1.08 21.905 1.24 ;
        RECT 21.165 1.08 21.615 1.24 ;
        RECT 22.035 2.1 22.195 2.6 ;
        RECT 22.035 1.76 22.195 2.26 ;
        RECT 21.745 1.76 22.195 1.92 ;
        RECT 21.745 1.42 21.905 1.92 ;
        RECT 21.745 1.08 21.905 1.58 ;
    END
  END ERROR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 2.99 1.095 3.25 ;
        RECT 2.535 2.99 2.695 3.25 ;
        RECT 7.045 2.27 7.205 3.21 ;
        RECT 8.385 2.27 8.545 3.21 ;
        RECT 9.475 2.27 9.635 3.21 ;
        RECT 10.565 2.27 10.725 3.21 ;
        RECT 11.655 2.27 11.815 3.21 ;
        RECT 12.745 2.27 12.905 3.21 ;
        RECT 13.835 2.27 13.995 3.21 ;
        RECT 14.925 2.27 15.085 3.21 ;
        RECT 16.015 2.27 16.175 3.21 ;
        RECT 17.105 2.27 17.265 3.21 ;
        RECT 18.195 2.27 18.355 3.21 ;
        RECT 19.285 2.27 19.445 3.21 ;
        RECT 21.455 2.27 21.615 3.21 ;
        RECT 22.625 2.99 22.785 3.25 ;
        RECT 24.465 3.02 24.625 3.28 ;
        RECT 28.235 2.87 28.395 3.13 ;
        RECT 31.185 2.27 31.345 3.21 ;
        RECT 33.19 2.27 33.35 3.21 ;
        RECT 37.52 2.27 37.68 3.21 ;
        RECT 39.455 2.27 39.615 3.21 ;
        RECT 40.745 2.27 40.905 3.21 ;
        RECT 42.035 2.27 42.195 3.21 ;
        RECT 43.325 2.27 43.485 3.21 ;
        RECT 44.615 2.27 44.775 3.21 ;
        RECT 0 3.56 45.12 4 ;
        RECT 0.935 3.12 1.095 3.86 ;
        RECT 2.535 3.12 2.695 3.86 ;
        RECT 7.045 3.12 7.205 3.86 ;
        RECT 8.385 3.12 8.545 3.86 ;
        RECT 9.475 3.12 9.635 3.86 ;
        RECT 10.565 3.12 10.725 3.86 ;
        RECT 11.655 3.12 11.815 3.86 ;
        RECT 12.745 3.12 12.905 3.86 ;
        RECT 13.835 3.12 13.995 3.86 ;
        RECT 14.925 3.12 15.085 3.86 ;
        RECT 16.015 3.12 16.175 3.86 ;
        RECT 17.105 3.12 17.265 3.86 ;
        RECT 18.195 3.12 18.355 3.86 ;
        RECT 19.285 3.12 19.445 3.86 ;
        RECT 21.455 3.12 21.615 3.86 ;
        RECT 22.625 3.12 22.785 3.86 ;
        RECT 24.465 3.12 24.625 3.86 ;
        RECT 28.235 3.12 28.395 3.86 ;
        RECT 31.185 3.12 31.345 3.86 ;
        RECT 33.19 3.12 33.35 3.86 ;
        RECT 37.52 3.12 37.68 3.86 ;
        RECT 39.455 3.12 39.615 3.86 ;
        RECT 40.745 3.12 40.905 3.86 ;
        RECT 42.035 3.12 42.195 3.86 ;
        RECT 43.325 3.12 43.485 3.86 ;
        RECT 44.615 3.12 44.775 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 0.5 1.095 0.76 ;
        RECT 2.535 0.5 2.695 0.76 ;
        RECT 7.045 0.585 7.205 0.845 ;
        RECT 8.385 0.585 8.545 0.845 ;
        RECT 9.475 0.585 9.635 0.845 ;
        RECT 10.565 0.585 10.725 0.845 ;
        RECT 11.655 0.585 11.815 0.845 ;
        RECT 12.745 0.585 12.905 0.845 ;
        RECT 13.835 0.585 13.995 0.845 ;
        RECT 14.925 0.585 15.085 0.845 ;
        RECT 16.015 0.585 16.175 0.845 ;
        RECT 17.105 0.585 17.265 0.845 ;
        RECT 18.195 0.585 18.355 0.845 ;
        RECT 19.285 0.585 19.445 0.845 ;
        RECT 21.455 0.585 21.615 0.845 ;
        RECT 22.625 0.585 22.785 0.845 ;
        RECT 24.465 0.5 24.625 0.76 ;
        RECT 28.235 0.6 28.395 0.86 ;
        RECT 31.185 0.585 31.345 0.845 ;
        RECT 35.385 0.585 35.545 0.845 ;
        RECT 38.165 0.585 38.325 0.845 ;
        RECT 39.455 0.585 39.615 0.845 ;
        RECT 40.745 0.585 40.905 0.845 ;
        RECT 42.035 0.585 42.195 0.845 ;
        RECT 43.325 0.585 43.485 0.845 ;
        RECT 44.615 0.585 44.775 0.845 ;
        RECT 0 -0.22 45.12 0.22 ;
        RECT 0.935 -0.08 1.095 0.56 ;
        RECT 2.535 -0.08 2.695 0.56 ;
        RECT 24.465 -0.08 24.625 0.56 ;
        RECT 8.385 0.4 8.545 0.9 ;
        RECT 8.385 -0.08 8.545 0.56 ;
        RECT 9.475 0.4 9.635 0.9 ;
        RECT 9.475 -0.08 9.635 0.56 ;
        RECT 10.565 0.4 10.725 0.9 ;
        RECT 10.565 -0.08 10.725 0.56 ;
        RECT 11.655 0.4 11.815 0.9 ;
        RECT 11.655 -0.08 11.815 0.56 ;
        RECT 12.745 0.4 12.905 0.9 ;
        RECT 12.745 -0.08 12.905 0.56 ;
        RECT 13.835 0.4 13.995 0.9 ;
        RECT 13.835 -0.08 13.995 0.56 ;
        RECT 14.925 0.4 15.085 0.9 ;
        RECT 14.925 -0.08 15.085 0.56 ;
        RECT 16.015 0.4 16.175 0.9 ;
        RECT 16.015 -0.08 16.175 0.56 ;
        RECT 17.105 0.4 17.265 0.9 ;
        RECT 17.105 -0.08 17.265 0.56 ;
        RECT 18.195 0.4 18.355 0.9 ;
        RECT 18.195 -0.08 18.355 0.56 ;
        RECT 19.285 0.4 19.445 0.9 ;
        RECT 19.285 -0.08 19.445 0.56 ;
        RECT 21.455 0.4 21.615 0.9 ;
        RECT 21.455 -0.08 21.615 0.56 ;
        RECT 22.625 0.4 22.785 0.9 ;
        RECT 22.625 -0.08 22.785 0.56 ;
        RECT 28.235 0.4 28.395 0.9 ;
        RECT 28.235 -0.08 28.395 0.56 ;
        RECT 31.185 0.4 31.345 0.9 ;
        RECT 31.185 -0.08 31.345 0.56 ;
        RECT 39.455 0.4 39.615 0.9 ;
        RECT 39.455 -0.08 39.615 0.56 ;
        RECT 40.745 0.4 40.905 0.9 ;
        RECT 40.745 -0.08 40.905 0.56 ;
        RECT 42.035 0.4 42.195 0.9 ;
        RECT 42.035 -0.08 42.195 0.56 ;
        RECT 43.325 0.4 43.485 0.9 ;
        RECT 43.325 -0.08 43.485 0.56 ;
        RECT 44.615 0.4 44.775 0.9 ;
        RECT 44.615 -0.08 44.775 0.56 ;
        RECT 38.165 0.74 38.58 0.9 ;
        RECT 38.42 0.4 38.58 0.9 ;
        RECT 38.42 -0.08 38.58 0.56 ;
        RECT 6.76 0.74 7.205 0.9 ;
        RECT 6.76 0.4 6.92 0.9 ;
        RECT 6.76 -0.08 6.92 0.56 ;
        RECT 35.385 0.74 35.835 0.9 ;
        RECT 35.675 0.4 35.835 0.9 ;
        RECT 35.675 -0.08 35.835 0.56 ;
        RECT 6.92 0.585 7.045 0.74 ;
        RECT 35.545 0.585 35.675 0.74 ;
        RECT 38.325 0.585 38.42 0.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.725 0.5 1.885 0.76 ;
      RECT 3.565 0.5 3.725 0.76 ;
      RECT 4.71 0.5 4.87 0.76 ;
      RECT 5.825 0.585 5.985 0.845 ;
      RECT 7.875 0.585 8.035 0.845 ;
      RECT 8.965 0.585 9.125 0.845 ;
      RECT 10.055 0.585 10.215 0.845 ;
      RECT 11.145 0.585 11.305 0.845 ;
      RECT 12.235 0.585 12.395 0.845 ;
      RECT 13.325 0.585 13.485 0.845 ;
      RECT 14.415 0.585 14.575 0.845 ;
      RECT 15.505 0.585 15.665 0.845 ;
      RECT 16.595 0.585 16.755 0.845 ;
      RECT 17.685 0.585 17.845 0.845 ;
      RECT 18.775 0.585 18.935 0.845 ;
      RECT 19.865 0.585 20.025 0.845 ;
      RECT 23.215 0.585 23.375 0.845 ;
      RECT 23.725 0.585 23.885 0.845 ;
      RECT 26.085 0.5 26.245 0.76 ;
      RECT 26.885 0.5 27.045 0.76 ;
      RECT 29.495 0.6 29.655 0.86 ;
      RECT 30.505 0.585 30.665 0.845 ;
      RECT 31.865 0.585 32.025 0.845 ;
      RECT 36.775 0.585 36.935 0.845 ;
      RECT 38.875 0.585 39.035 0.845 ;
      RECT 40.165 0.585 40.325 0.845 ;
      RECT 41.455 0.585 41.615 0.845 ;
      RECT 42.745 0.585 42.905 0.845 ;
      RECT 44.035 0.585 44.195 0.845 ;
      RECT 1.725 2.99 1.885 3.25 ;
      RECT 3.175 2.99 3.335 3.25 ;
      RECT 3.99 2.27 4.15 3.21 ;
      RECT 4.71 2.99 4.87 3.25 ;
      RECT 5.4 2.99 5.56 3.25 ;
      RECT 6.215 2.27 6.375 3.21 ;
      RECT 7.875 2.27 8.035 3.21 ;
      RECT 8.965 2.27 9.125 3.21 ;
      RECT 10.055 2.27 10.215 3.21 ;
      RECT 11.145 2.27 11.305 3.21 ;
      RECT 12.235 2.27 12.395 3.21 ;
      RECT 13.325 2.27 13.485 3.21 ;
      RECT 14.415 2.27 14.575 3.21 ;
      RECT 15.505 2.27 15.665 3.21 ;
      RECT 16.595 2.27 16.755 3.21 ;
      RECT 17.685 2.27 17.845 3.21 ;
      RECT 18.775 2.27 18.935 3.21 ;
      RECT 19.865 2.27 20.025 3.21 ;
      RECT 23.215 2.99 23.375 3.25 ;
      RECT 23.725 2.27 23.885 3.21 ;
      RECT 26.085 3.02 26.245 3.28 ;
      RECT 26.84 3.02 27 3.28 ;
      RECT 27.355 2.87 27.515 3.13 ;
      RECT 30.505 2.27 30.665 3.21 ;
      RECT 31.865 2.27 32.025 3.21 ;
      RECT 32.58 2.27 32.74 3.21 ;
      RECT 33.9 2.27 34.06 3.21 ;
      RECT 34.61 2.27 34.77 3.21 ;
      RECT 35.32 2.27 35.48 3.21 ;
      RECT 36.03 2.27 36.19 3.21 ;
      RECT 36.775 2.27 36.935 3.21 ;
      RECT 38.165 2.27 38.325 3.21 ;
      RECT 38.875 2.27 39.035 3.21 ;
      RECT 40.165 2.27 40.325 3.21 ;
      RECT 41.455 2.27 41.615 3.21 ;
      RECT 42.745 2.27 42.905 3.21 ;
      RECT 44.035 2.27 44.195 3.21 ;
      RECT 25.87 3.12 26.245 3.28 ;
      RECT 25.87 2.78 26.03 3.28 ;
      RECT 25.615 2.78 26.03 2.94 ;
      RECT 25.615 2.44 25.775 2.94 ;
      RECT 25.615 2.1 25.775 2.6 ;
      RECT 25.615 1.76 25.775 2.26 ;
      RECT 25.615 1.42 25.775 1.92 ;
      RECT 25.615 1.08 25.775 1.58 ;
      RECT 25.615 0.74 25.775 1.24 ;
      RECT 25.615 0.4 25.775 0.9 ;
      RECT 25.615 0.4 26.03 0.56 ;
      RECT 25.87 0.4 26.245 0.56 ;
      RECT 17.685 0.74 17.845 1.24 ;
      RECT 17.685 1.08 18.1 1.24 ;
      RECT 17.94 1.08 18.1 1.58 ;
      RECT 17.89 1.42 18.15 1.58 ;
      RECT 17.685 2.1 17.845 2.6 ;
      RECT 17.685 1.76 17.845 2.26 ;
      RECT 17.685 1.76 18.1 1.92 ;
      RECT 17.94 1.42 18.1 1.92 ;
      RECT 16.595 0.74 16.755 1.24 ;
      RECT 16.595 1.08 17.01 1.24 ;
      RECT 16.85 1.08 17.01 1.58 ;
      RECT 16.8 1.42 17.06 1.58 ;
      RECT 16.595 2.1 16.755 2.6 ;
      RECT 16.595 1.76 16.755 2.26 ;
      RECT 16.595 1.76 17.01 1.92 ;
      RECT 16.85 1.42 17.01 1.92 ;
      RECT 15.505 0.74 15.665 1.24 ;
      RECT 15.505 1.08 15.92 1.24 ;
      RECT 15.76 1.08 15.92 1.58 ;
      RECT 15.71 1.42 15.97 1.58 ;
      RECT 15.505 2.1 15.665 2.6 ;
      RECT 15.505 1.76 15.665 2.26 ;
      RECT 15.505 1.76 15.92 1.92 ;
      RECT 15.76 1.42 15.92 1.92 ;
      RECT 14.415 0.74 14.575 1.24 ;
      RECT 14.415 1.08 14.83 1.24 ;
      RECT 14.67 1.08 14.83 1.58 ;
      RECT 14.62 1.42 14.88 1.58 ;
      RECT 14.415 2.1 14.575 2.6 ;
      RECT 14.415 1.76 14.575 2.26 ;
      RECT 14.415 1.76 14.83 1.92 ;
      RECT 14.67 1.42 14.83 1.92 ;
      RECT 13.325 0.74 13.485 1.24 ;
      RECT 13.325 1.08 13.74 1.24 ;
      RECT 13.58 1.08 13.74 1.58 ;
      RECT 13.53 1.42 13.79 1.58 ;
      RECT 13.325 2.1 13.485 2.6 ;
      RECT 13.325 1.76 13.485 2.26 ;
      RECT 13.325 1.76 13.74 1.92 ;
      RECT 13.58 1.42 13.74 1.92 ;
      RECT 12.235 0.74 12.395 1.24 ;
      RECT 12.235 1.08 12.65 1.24 ;
      RECT 12.49 1.08 12.65 1.58 ;
      RECT 12.44 1.42 12.7 1.58 ;
      RECT 12.235 2.1 12.395 2.6 ;
      RECT 12.235 1.76 12.395 2.26 ;
      RECT 12.235 1.76 12.65 1.92 ;
      RECT 12.49 1.42 12.65 1.92 ;
      RECT 11.145 0.74 11.305 1.24 ;
      RECT 11.145 1.08 11.56 1.24 ;
      RECT 11.4 1.08 11.56 1.58 ;
      RECT 11.35 1.42 11.61 1.58 ;
      RECT 11.145 2.1 11.305 2.6 ;
      RECT 11.145 1.76 11.305 2.26 ;
      RECT 11.145 1.76 11.56 1.92 ;
      RECT 11.4 1.42 11.56 1.92 ;
      RECT 10.055 0.74 10.215 1.24 ;
      RECT 10.055 1.08 10.47 1.24 ;
      RECT 10.31 1.08 10.47 1.58 ;
      RECT 10.26 1.42 10.52 1.58 ;
      RECT 10.055 2.1 10.215 2.6 ;
      RECT 10.055 1.76 10.215 2.26 ;
      RECT 10.055 1.76 10.47 1.92 ;
      RECT 10.31 1.42 10.47 1.92 ;
      RECT 8.965 0.74 9.125 1.24 ;
      RECT 8.965 1.08 9.38 1.24 ;
      RECT 9.22 1.08 9.38 1.58 ;
      RECT 9.17 1.42 9.43 1.58 ;
      RECT 8.965 2.1 9.125 2.6 ;
      RECT 8.965 1.76 9.125 2.26 ;
      RECT 8.965 1.42 9.125 1.92 ;
      RECT 8.965 1.42 9.38 1.58 ;
      RECT 43.835 0.74 44.195 0.9 ;
      RECT 43.835 0.74 43.995 1.24 ;
      RECT 43.58 1.08 43.995 1.24 ;
      RECT 43.58 1.08 43.74 1.58 ;
      RECT 43.325 1.42 43.74 1.58 ;
      RECT 43.275 1.42 43.535 1.58 ;
      RECT 43.835 2.44 44.195 2.6 ;
      RECT 43.835 2.1 43.995 2.6 ;
      RECT 43.835 1.76 43.995 2.26 ;
      RECT 43.835 1.42 43.995 1.92 ;
      RECT 43.58 1.42 43.995 1.58 ;
      RECT 42.545 0.74 42.905 0.9 ;
      RECT 42.545 0.74 42.705 1.24 ;
      RECT 42.29 1.08 42.705 1.24 ;
      RECT 42.29 1.08 42.45 1.58 ;
      RECT 42.035 1.42 42.45 1.58 ;
      RECT 41.985 1.42 42.245 1.58 ;
      RECT 42.545 2.44 42.905 2.6 ;
      RECT 42.545 2.1 42.705 2.6 ;
      RECT 42.545 1.76 42.705 2.26 ;
      RECT 42.545 1.42 42.705 1.92 ;
      RECT 42.29 1.42 42.705 1.58 ;
      RECT 41.255 0.74 41.615 0.9 ;
      RECT 41.255 0.74 41.415 1.24 ;
      RECT 41 1.08 41.415 1.24 ;
      RECT 41 1.08 41.16 1.58 ;
      RECT 40.745 1.42 41.16 1.58 ;
      RECT 40.695 1.42 40.955 1.58 ;
      RECT 41.255 2.44 41.615 2.6 ;
      RECT 41.255 2.1 41.415 2.6 ;
      RECT 41.255 1.76 41.415 2.26 ;
      RECT 41.255 1.42 41.415 1.92 ;
      RECT 41 1.42 41.415 1.58 ;
      RECT 1.725 3.12 2.14 3.28 ;
      RECT 1.98 2.78 2.14 3.28 ;
      RECT 1.98 2.44 2.14 2.94 ;
      RECT 1.98 2.44 2.395 2.6 ;
      RECT 2.235 2.1 2.395 2.6 ;
      RECT 2.235 2.1 2.695 2.26 ;
      RECT 2.535 1.76 2.695 2.26 ;
      RECT 2.535 1.76 3.015 1.92 ;
      RECT 2.805 1.76 3.065 1.92 ;
      RECT 1.725 0.74 1.885 1.24 ;
      RECT 1.725 1.08 1.885 1.58 ;
      RECT 1.725 1.42 1.885 1.92 ;
      RECT 1.725 1.76 1.885 2.26 ;
      RECT 1.725 2.1 1.885 2.6 ;
      RECT 1.725 2.44 2.14 2.6 ;
      RECT 6.08 2.44 6.375 2.6 ;
      RECT 6.015 2.415 6.305 2.625 ;
    LAYER Metal2 ;
      RECT 6.06 2.375 6.26 2.665 ;
      RECT 5.805 2.42 6.26 2.62 ;
      RECT 5.635 2.42 6.005 2.62 ;
      RECT 5.38 2.42 5.835 2.62 ;
      RECT 5.125 2.42 5.58 2.62 ;
      RECT 4.945 2.42 5.325 2.62 ;
      RECT 4.945 2.08 5.145 2.62 ;
      RECT 4.69 2.08 5.145 2.28 ;
      RECT 4.51 2.08 4.89 2.28 ;
      RECT 4.255 2.08 4.71 2.28 ;
    LAYER Metal1 ;
      RECT 4.21 2.075 4.5 2.285 ;
    LAYER Metal2 ;
      RECT 4.255 2.035 4.455 2.325 ;
    LAYER Metal1 ;
      RECT 3.99 2.1 4.435 2.26 ;
      RECT 3.99 2.1 4.15 2.6 ;
      RECT 5.825 0.4 5.985 0.9 ;
      RECT 5.655 0.4 5.985 0.56 ;
      RECT 5.4 0.4 5.815 0.56 ;
      RECT 5.145 0.4 5.56 0.56 ;
      RECT 5.145 0.4 5.305 0.9 ;
      RECT 5.145 0.74 5.305 1.24 ;
      RECT 5.145 1.08 5.305 1.58 ;
      RECT 5.08 1.395 5.37 1.605 ;
    LAYER Metal2 ;
      RECT 5.125 1.355 5.325 1.645 ;
      RECT 5.125 1.4 5.325 1.94 ;
      RECT 4.945 1.74 5.325 1.94 ;
      RECT 4.945 1.74 5.145 2.28 ;
    LAYER Metal1 ;
      RECT 23.215 0.74 23.375 1.24 ;
      RECT 22.925 1.08 23.375 1.24 ;
      RECT 22.925 1.08 23.085 1.58 ;
      RECT 22.625 1.42 23.085 1.58 ;
      RECT 22.325 1.42 22.785 1.58 ;
      RECT 22.275 1.42 22.535 1.58 ;
      RECT 23.215 2.78 23.375 3.28 ;
      RECT 23.215 2.44 23.375 2.94 ;
      RECT 22.925 2.44 23.375 2.6 ;
      RECT 22.925 2.1 23.085 2.6 ;
      RECT 22.925 1.76 23.085 2.26 ;
      RECT 22.925 1.42 23.085 1.92 ;
      RECT 3.175 3.12 3.59 3.28 ;
      RECT 3.43 2.78 3.59 3.28 ;
      RECT 3.43 2.78 3.725 2.94 ;
      RECT 3.565 2.44 3.725 2.94 ;
      RECT 3.565 2.1 3.725 2.6 ;
      RECT 3.515 2.1 3.775 2.26 ;
      RECT 3.515 1.08 3.775 1.24 ;
      RECT 3.565 0.74 3.725 1.24 ;
      RECT 5.145 3.12 5.56 3.28 ;
      RECT 5.08 3.095 5.37 3.305 ;
    LAYER Metal2 ;
      RECT 5.125 3.055 5.325 3.345 ;
      RECT 4.945 3.1 5.325 3.3 ;
      RECT 4.69 3.1 5.145 3.3 ;
      RECT 4.51 3.1 4.89 3.3 ;
      RECT 4.255 3.1 4.71 3.3 ;
      RECT 3.97 3.1 4.455 3.3 ;
      RECT 3.8 3.1 4.17 3.3 ;
      RECT 3.8 2.76 4 3.3 ;
      RECT 3.545 2.76 4 2.96 ;
    LAYER Metal1 ;
      RECT 3.5 2.755 3.79 2.965 ;
    LAYER Metal2 ;
      RECT 3.545 2.715 3.745 3.005 ;
      RECT 7.28 1.355 7.48 1.645 ;
      RECT 7.025 1.4 7.48 1.6 ;
      RECT 7.025 1.06 7.225 1.6 ;
      RECT 6.74 1.06 7.225 1.26 ;
      RECT 6.485 1.06 6.94 1.26 ;
      RECT 6.195 1.06 6.685 1.26 ;
      RECT 6.195 1.015 6.395 1.305 ;
    LAYER Metal1 ;
      RECT 23.725 2.1 23.885 2.6 ;
      RECT 23.47 2.1 23.885 2.26 ;
      RECT 23.47 1.76 23.63 2.26 ;
      RECT 23.42 1.76 23.68 1.92 ;
      RECT 23.725 0.74 23.885 1.24 ;
      RECT 23.725 1.08 23.885 1.58 ;
      RECT 23.47 1.42 23.885 1.58 ;
      RECT 23.42 1.42 23.68 1.58 ;
      RECT 24.67 2.44 24.93 2.6 ;
      RECT 24.465 2.44 24.88 2.6 ;
      RECT 24.25 2.44 24.625 2.6 ;
      RECT 23.995 2.44 24.41 2.6 ;
      RECT 23.725 2.44 24.155 2.6 ;
      RECT 33.835 3.095 34.125 3.305 ;
    LAYER Metal2 ;
      RECT 33.88 3.055 34.08 3.345 ;
      RECT 33.525 3.1 34.08 3.3 ;
      RECT 33.17 3.1 33.725 3.3 ;
      RECT 32.815 3.1 33.37 3.3 ;
      RECT 32.56 3.1 33.015 3.3 ;
    LAYER Metal1 ;
      RECT 32.515 3.095 32.805 3.305 ;
    LAYER Metal2 ;
      RECT 32.56 3.055 32.76 3.345 ;
    LAYER Metal1 ;
      RECT 35.255 3.095 35.545 3.305 ;
    LAYER Metal2 ;
      RECT 35.3 3.055 35.5 3.345 ;
      RECT 34.945 3.1 35.5 3.3 ;
      RECT 34.59 3.1 35.145 3.3 ;
      RECT 34.235 3.1 34.79 3.3 ;
      RECT 33.88 3.1 34.435 3.3 ;
    LAYER Metal1 ;
      RECT 36.64 3.12 36.935 3.28 ;
      RECT 36.575 3.095 36.865 3.305 ;
    LAYER Metal2 ;
      RECT 36.62 3.055 36.82 3.345 ;
      RECT 36.365 3.1 36.82 3.3 ;
      RECT 36.01 3.1 36.565 3.3 ;
      RECT 35.655 3.1 36.21 3.3 ;
      RECT 35.365 3.1 35.855 3.3 ;
      RECT 35.3 3.1 35.565 3.3 ;
    LAYER Metal1 ;
      RECT 38.1 3.095 38.39 3.305 ;
    LAYER Metal2 ;
      RECT 38.145 3.055 38.345 3.345 ;
      RECT 37.855 3.1 38.345 3.3 ;
      RECT 37.5 3.1 38.055 3.3 ;
      RECT 37.145 3.1 37.7 3.3 ;
      RECT 37.01 3.1 37.345 3.3 ;
      RECT 36.755 3.1 37.21 3.3 ;
      RECT 36.62 3.1 36.955 3.3 ;
    LAYER Metal1 ;
      RECT 38.81 2.415 39.1 2.625 ;
    LAYER Metal2 ;
      RECT 38.855 2.375 39.055 2.665 ;
      RECT 38.655 2.42 39.055 2.62 ;
      RECT 38.4 2.42 38.855 2.62 ;
      RECT 38.145 2.42 38.6 2.62 ;
      RECT 37.855 2.42 38.345 2.62 ;
      RECT 37.5 2.42 38.055 2.62 ;
      RECT 37.145 2.42 37.7 2.62 ;
      RECT 37.145 2.08 37.345 2.62 ;
      RECT 37.01 2.08 37.345 2.28 ;
      RECT 36.755 2.08 37.21 2.28 ;
      RECT 36.62 2.08 36.955 2.28 ;
      RECT 36.62 1.74 36.82 2.28 ;
      RECT 36.365 1.74 36.82 1.94 ;
      RECT 36.01 1.74 36.565 1.94 ;
      RECT 35.655 1.74 36.21 1.94 ;
    LAYER Metal1 ;
      RECT 35.61 1.735 35.9 1.945 ;
    LAYER Metal2 ;
      RECT 35.655 1.695 35.855 1.985 ;
    LAYER Metal1 ;
      RECT 35.625 1.76 35.885 1.92 ;
      RECT 38.875 0.74 39.035 1.24 ;
      RECT 38.875 1.08 39.035 1.58 ;
      RECT 38.875 1.42 39.035 1.92 ;
      RECT 38.875 1.76 39.035 2.26 ;
      RECT 38.875 2.1 39.035 2.6 ;
      RECT 4.53 0.74 4.87 0.9 ;
      RECT 4.275 0.74 4.69 0.9 ;
      RECT 3.99 0.74 4.435 0.9 ;
      RECT 3.925 0.715 4.215 0.925 ;
    LAYER Metal2 ;
      RECT 3.97 0.675 4.17 0.965 ;
      RECT 3.8 0.72 4.17 0.92 ;
      RECT 3.545 0.72 4 0.92 ;
      RECT 3.41 0.72 3.745 0.92 ;
      RECT 3.155 0.72 3.61 0.92 ;
      RECT 2.835 0.72 3.355 0.92 ;
      RECT 2.515 0.72 3.035 0.92 ;
      RECT 2.215 0.72 2.715 0.92 ;
      RECT 1.96 0.72 2.415 0.92 ;
      RECT 1.705 0.72 2.16 0.92 ;
      RECT 1.385 0.72 1.905 0.92 ;
      RECT 1.17 0.72 1.585 0.92 ;
      RECT 0.915 0.72 1.37 0.92 ;
      RECT 0.915 0.72 1.115 1.26 ;
    LAYER Metal1 ;
      RECT 0.87 1.055 1.16 1.265 ;
    LAYER Metal2 ;
      RECT 0.915 1.015 1.115 1.305 ;
    LAYER Metal1 ;
      RECT 0.935 1.08 1.095 1.58 ;
      RECT 0.885 1.42 1.145 1.58 ;
      RECT 4.71 2.78 4.87 3.28 ;
      RECT 4.71 2.44 4.87 2.94 ;
      RECT 4.71 2.1 4.87 2.6 ;
      RECT 4.71 1.76 4.87 2.26 ;
      RECT 4.71 1.42 4.87 1.92 ;
      RECT 4.71 1.08 4.87 1.58 ;
      RECT 4.71 0.74 4.87 1.24 ;
      RECT 7.585 0.74 8.035 0.9 ;
      RECT 7.52 0.715 7.81 0.925 ;
    LAYER Metal2 ;
      RECT 7.565 0.675 7.765 0.965 ;
      RECT 7.565 0.38 7.765 0.92 ;
      RECT 7.28 0.38 7.765 0.58 ;
      RECT 7.025 0.38 7.48 0.58 ;
      RECT 6.74 0.38 7.225 0.58 ;
      RECT 6.485 0.38 6.94 0.58 ;
      RECT 6.195 0.38 6.685 0.58 ;
      RECT 6.06 0.38 6.395 0.58 ;
      RECT 5.805 0.38 6.26 0.58 ;
      RECT 5.635 0.38 6.005 0.58 ;
      RECT 5.38 0.38 5.835 0.58 ;
      RECT 5.125 0.38 5.58 0.58 ;
      RECT 4.945 0.38 5.325 0.58 ;
      RECT 4.69 0.38 5.145 0.58 ;
      RECT 4.69 0.38 4.89 0.92 ;
      RECT 4.69 0.72 4.89 1.26 ;
      RECT 4.51 1.06 4.89 1.26 ;
      RECT 4.51 1.06 4.71 1.6 ;
      RECT 4.255 1.4 4.71 1.6 ;
    LAYER Metal1 ;
      RECT 4.21 1.395 4.5 1.605 ;
    LAYER Metal2 ;
      RECT 4.255 1.355 4.455 1.645 ;
    LAYER Metal1 ;
      RECT 4.225 1.42 4.485 1.58 ;
      RECT 8.08 1.42 8.34 1.58 ;
      RECT 8.13 1.08 8.29 1.58 ;
      RECT 7.875 1.08 8.29 1.24 ;
      RECT 7.875 0.74 8.035 1.24 ;
      RECT 7.875 2.1 8.035 2.6 ;
      RECT 7.875 1.76 8.035 2.26 ;
      RECT 7.875 1.42 8.035 1.92 ;
      RECT 7.875 1.08 8.035 1.58 ;
      RECT 26.82 0.715 27.11 0.925 ;
    LAYER Metal2 ;
      RECT 26.865 0.675 27.065 0.965 ;
      RECT 26.865 0.72 27.065 1.26 ;
      RECT 26.865 1.06 27.065 1.6 ;
      RECT 26.82 1.4 27.065 1.6 ;
      RECT 26.82 1.4 27.02 1.94 ;
      RECT 26.535 1.74 27.02 1.94 ;
      RECT 26.32 1.74 26.735 1.94 ;
      RECT 26.065 1.74 26.52 1.94 ;
      RECT 25.85 1.74 26.265 1.94 ;
      RECT 25.595 1.74 26.05 1.94 ;
      RECT 25.255 1.74 25.795 1.94 ;
      RECT 24.915 1.74 25.455 1.94 ;
    LAYER Metal1 ;
      RECT 24.87 1.735 25.16 1.945 ;
    LAYER Metal2 ;
      RECT 24.915 1.695 25.115 1.985 ;
    LAYER Metal1 ;
      RECT 24.72 1.76 25.095 1.92 ;
      RECT 24.465 1.76 24.88 1.92 ;
      RECT 24.25 1.76 24.625 1.92 ;
      RECT 24.2 1.76 24.46 1.92 ;
      RECT 29.43 0.715 29.72 0.925 ;
    LAYER Metal2 ;
      RECT 29.475 0.675 29.675 0.965 ;
      RECT 29.185 0.72 29.675 0.92 ;
      RECT 28.92 0.72 29.385 0.92 ;
      RECT 28.655 0.72 29.12 0.92 ;
      RECT 28.47 0.72 28.855 0.92 ;
      RECT 28.215 0.72 28.67 0.92 ;
      RECT 28.03 0.72 28.415 0.92 ;
      RECT 27.775 0.72 28.23 0.92 ;
      RECT 27.485 0.72 27.975 0.92 ;
      RECT 27.335 0.72 27.685 0.92 ;
      RECT 27.195 0.72 27.535 0.92 ;
      RECT 26.865 0.72 27.395 0.92 ;
    LAYER Metal1 ;
      RECT 26.84 3.12 27.045 3.28 ;
      RECT 26.885 2.78 27.045 3.28 ;
      RECT 26.885 2.44 27.045 2.94 ;
      RECT 26.885 2.1 27.045 2.6 ;
      RECT 26.82 2.075 27.11 2.285 ;
    LAYER Metal2 ;
      RECT 26.865 2.035 27.065 2.325 ;
      RECT 26.82 2.08 27.065 2.28 ;
      RECT 26.82 1.74 27.02 2.28 ;
    LAYER Metal1 ;
      RECT 27.215 3.12 27.515 3.28 ;
      RECT 26.885 3.12 27.375 3.28 ;
      RECT 30.505 0.74 30.955 0.9 ;
      RECT 30.795 0.74 30.955 1.24 ;
      RECT 30.795 1.08 31.21 1.24 ;
      RECT 31.05 1.08 31.21 1.58 ;
      RECT 31.05 1.42 31.345 1.58 ;
      RECT 31.185 1.42 31.6 1.58 ;
      RECT 31.39 1.42 31.65 1.58 ;
      RECT 30.505 2.1 30.665 2.6 ;
      RECT 30.505 1.76 30.665 2.26 ;
      RECT 30.505 1.42 30.665 1.92 ;
      RECT 30.505 1.08 30.665 1.58 ;
      RECT 30.505 1.08 30.955 1.24 ;
      RECT 36.335 1.42 36.595 1.58 ;
      RECT 36.385 1.08 36.545 1.58 ;
      RECT 36.03 1.08 36.545 1.24 ;
      RECT 35.675 1.08 36.19 1.24 ;
      RECT 35.385 1.08 35.835 1.24 ;
      RECT 35.32 1.08 35.545 1.24 ;
      RECT 34.965 1.08 35.48 1.24 ;
      RECT 34.915 1.08 35.175 1.24 ;
      RECT 39.965 0.74 40.325 0.9 ;
      RECT 39.965 0.74 40.125 1.24 ;
      RECT 39.71 1.08 40.125 1.24 ;
      RECT 39.71 1.08 39.87 1.58 ;
      RECT 39.66 1.42 39.92 1.58 ;
      RECT 39.965 2.44 40.325 2.6 ;
      RECT 39.965 2.1 40.125 2.6 ;
      RECT 39.965 1.76 40.125 2.26 ;
      RECT 39.965 1.42 40.125 1.92 ;
      RECT 39.71 1.42 40.125 1.58 ;
      RECT 32.785 1.42 33.045 1.58 ;
      RECT 32.835 1.08 32.995 1.58 ;
      RECT 32.835 1.08 33.35 1.24 ;
      RECT 33.19 1.08 33.705 1.24 ;
      RECT 33.545 1.08 34.06 1.24 ;
      RECT 33.9 1.08 34.415 1.24 ;
      RECT 34.19 1.055 34.48 1.265 ;
    LAYER Metal2 ;
      RECT 34.235 1.015 34.435 1.305 ;
      RECT 34.235 1.06 34.79 1.26 ;
      RECT 34.59 1.06 35.145 1.26 ;
      RECT 34.945 1.06 35.5 1.26 ;
      RECT 35.3 1.06 35.565 1.26 ;
      RECT 35.365 1.06 35.855 1.26 ;
      RECT 35.655 1.06 36.21 1.26 ;
      RECT 36.01 1.06 36.565 1.26 ;
      RECT 36.365 1.06 36.82 1.26 ;
      RECT 36.62 1.06 36.955 1.26 ;
      RECT 36.755 1.06 37.21 1.26 ;
      RECT 37.01 1.06 37.345 1.26 ;
      RECT 37.145 1.06 37.7 1.26 ;
    LAYER Metal1 ;
      RECT 37.455 1.055 37.745 1.265 ;
    LAYER Metal2 ;
      RECT 37.5 1.015 37.7 1.305 ;
    LAYER Metal1 ;
      RECT 37.52 1.08 38.035 1.24 ;
      RECT 37.875 1.08 38.325 1.24 ;
      RECT 38.165 1.08 38.58 1.24 ;
      RECT 38.42 1.08 38.58 1.58 ;
      RECT 38.37 1.42 38.63 1.58 ;
      RECT 18.775 0.74 18.935 1.24 ;
      RECT 18.775 1.08 19.19 1.24 ;
      RECT 19.03 1.08 19.445 1.24 ;
      RECT 19.285 1.08 19.445 1.58 ;
      RECT 19.235 1.42 19.495 1.58 ;
      RECT 18.775 2.1 18.935 2.6 ;
      RECT 18.775 1.76 18.935 2.26 ;
      RECT 18.775 1.42 18.935 1.92 ;
      RECT 18.775 1.08 18.935 1.58 ;
      RECT 26.29 2.44 26.55 2.6 ;
      RECT 26.275 2.415 26.565 2.625 ;
    LAYER Metal2 ;
      RECT 26.32 2.375 26.52 2.665 ;
      RECT 26.065 2.42 26.52 2.62 ;
      RECT 25.85 2.42 26.265 2.62 ;
      RECT 25.595 2.42 26.05 2.62 ;
      RECT 25.255 2.42 25.795 2.62 ;
      RECT 24.915 2.42 25.455 2.62 ;
      RECT 24.7 2.42 25.115 2.62 ;
      RECT 24.445 2.42 24.9 2.62 ;
      RECT 24.445 2.08 24.645 2.62 ;
      RECT 24.23 2.08 24.645 2.28 ;
      RECT 23.975 2.08 24.43 2.28 ;
      RECT 23.705 2.08 24.175 2.28 ;
      RECT 23.45 2.08 23.905 2.28 ;
      RECT 23.195 2.08 23.65 2.28 ;
      RECT 23.195 1.74 23.395 2.28 ;
      RECT 22.905 1.74 23.395 1.94 ;
      RECT 22.605 1.74 23.105 1.94 ;
      RECT 22.305 1.74 22.805 1.94 ;
      RECT 22.015 1.74 22.505 1.94 ;
      RECT 21.725 1.74 22.215 1.94 ;
      RECT 21.435 1.74 21.925 1.94 ;
      RECT 21.145 1.74 21.635 1.94 ;
      RECT 20.855 1.74 21.345 1.94 ;
      RECT 20.61 1.74 21.055 1.94 ;
      RECT 20.355 1.74 20.81 1.94 ;
      RECT 20.1 1.74 20.555 1.94 ;
      RECT 19.845 1.74 20.3 1.94 ;
      RECT 19.555 1.74 20.045 1.94 ;
      RECT 19.265 1.74 19.755 1.94 ;
      RECT 19.265 1.4 19.465 1.94 ;
    LAYER Metal1 ;
      RECT 19.22 1.395 19.51 1.605 ;
    LAYER Metal2 ;
      RECT 19.265 1.355 19.465 1.645 ;
    LAYER Metal1 ;
      RECT 19.865 0.4 20.025 0.9 ;
      RECT 19.865 0.4 20.28 0.56 ;
      RECT 20.12 0.4 20.535 0.56 ;
      RECT 20.375 0.4 20.535 0.9 ;
      RECT 20.31 0.715 20.6 0.925 ;
    LAYER Metal2 ;
      RECT 20.355 0.675 20.555 0.965 ;
      RECT 20.355 0.38 20.555 0.92 ;
      RECT 20.355 0.38 20.81 0.58 ;
      RECT 20.61 0.38 21.055 0.58 ;
      RECT 20.855 0.38 21.345 0.58 ;
      RECT 21.145 0.38 21.635 0.58 ;
      RECT 21.435 0.38 21.925 0.58 ;
      RECT 21.725 0.38 22.215 0.58 ;
      RECT 22.015 0.38 22.215 0.92 ;
      RECT 22.015 0.72 22.505 0.92 ;
      RECT 22.305 0.72 22.805 0.92 ;
      RECT 22.605 0.72 23.105 0.92 ;
      RECT 22.905 0.72 23.395 0.92 ;
      RECT 23.195 0.72 23.65 0.92 ;
      RECT 23.45 0.72 23.905 0.92 ;
      RECT 23.705 0.38 23.905 0.92 ;
      RECT 23.705 0.38 24.175 0.58 ;
      RECT 23.975 0.38 24.43 0.58 ;
      RECT 24.23 0.38 24.645 0.58 ;
      RECT 24.445 0.38 24.9 0.58 ;
      RECT 24.7 0.38 25.115 0.58 ;
      RECT 24.915 0.38 25.115 0.92 ;
      RECT 24.915 0.72 25.115 1.26 ;
      RECT 24.915 1.06 25.455 1.26 ;
      RECT 25.255 1.06 25.795 1.26 ;
      RECT 25.595 1.06 26.05 1.26 ;
      RECT 25.85 1.06 26.265 1.26 ;
      RECT 26.065 1.06 26.52 1.26 ;
    LAYER Metal1 ;
      RECT 26.275 1.055 26.565 1.265 ;
    LAYER Metal2 ;
      RECT 26.32 1.015 26.52 1.305 ;
    LAYER Metal1 ;
      RECT 26.29 1.08 26.55 1.24 ;
      RECT 19.865 2.44 20.28 2.6 ;
      RECT 20.12 2.44 20.535 2.6 ;
      RECT 20.375 2.1 20.535 2.6 ;
      RECT 20.325 2.1 20.585 2.26 ;
      RECT 20.325 1.08 20.585 1.24 ;
      RECT 20.375 0.74 20.535 1.24 ;
      RECT 29.445 1.42 29.705 1.58 ;
      RECT 29.495 1.42 29.91 1.58 ;
      RECT 29.75 1.42 30.165 1.58 ;
      RECT 29.94 1.395 30.23 1.605 ;
    LAYER Metal2 ;
      RECT 29.985 1.355 30.185 1.645 ;
      RECT 29.985 1.4 30.44 1.6 ;
      RECT 30.24 1.4 30.685 1.6 ;
      RECT 30.485 1.4 30.975 1.6 ;
      RECT 30.775 1.4 31.23 1.6 ;
      RECT 31.03 1.4 31.365 1.6 ;
      RECT 31.165 1.4 31.62 1.6 ;
      RECT 31.42 1.4 31.755 1.6 ;
      RECT 31.555 1.4 31.755 1.94 ;
      RECT 31.555 1.74 32.045 1.94 ;
      RECT 31.845 1.74 32.045 2.28 ;
      RECT 31.845 2.08 32.045 2.62 ;
      RECT 31.845 2.42 32.3 2.62 ;
      RECT 32.1 2.42 32.555 2.62 ;
      RECT 32.355 2.42 32.76 2.62 ;
      RECT 32.56 2.42 33.015 2.62 ;
      RECT 32.815 2.42 33.37 2.62 ;
      RECT 33.17 2.42 33.725 2.62 ;
      RECT 33.525 2.42 34.08 2.62 ;
      RECT 33.88 2.42 34.435 2.62 ;
      RECT 34.235 2.42 34.79 2.62 ;
    LAYER Metal1 ;
      RECT 34.545 2.415 34.835 2.625 ;
    LAYER Metal2 ;
      RECT 34.59 2.375 34.79 2.665 ;
    LAYER Metal1 ;
      RECT 27.165 1.42 27.425 1.58 ;
      RECT 27.215 1.42 27.515 1.58 ;
      RECT 27.29 1.395 27.58 1.605 ;
    LAYER Metal2 ;
      RECT 27.335 1.355 27.535 1.645 ;
      RECT 27.335 1.4 27.535 1.94 ;
      RECT 27.335 1.74 27.685 1.94 ;
      RECT 27.485 1.74 27.975 1.94 ;
      RECT 27.775 1.74 28.23 1.94 ;
      RECT 28.03 1.74 28.415 1.94 ;
      RECT 28.215 1.74 28.67 1.94 ;
      RECT 28.47 1.74 28.855 1.94 ;
      RECT 28.655 1.74 29.12 1.94 ;
      RECT 28.92 1.74 29.385 1.94 ;
      RECT 29.185 1.74 29.675 1.94 ;
      RECT 29.475 1.74 29.93 1.94 ;
      RECT 29.73 1.74 30.185 1.94 ;
      RECT 29.985 1.4 30.185 1.94 ;
    LAYER Metal1 ;
      RECT 35.965 2.415 36.255 2.625 ;
    LAYER Metal2 ;
      RECT 36.01 2.375 36.21 2.665 ;
      RECT 35.655 2.42 36.21 2.62 ;
      RECT 35.365 2.42 35.855 2.62 ;
      RECT 35.3 2.42 35.565 2.62 ;
      RECT 34.945 2.42 35.5 2.62 ;
      RECT 34.59 2.42 35.145 2.62 ;
    LAYER Metal1 ;
      RECT 36.775 0.74 36.935 1.24 ;
      RECT 36.775 1.08 36.935 1.58 ;
      RECT 36.775 1.42 36.935 1.92 ;
      RECT 36.64 1.76 36.935 1.92 ;
      RECT 36.385 1.76 36.8 1.92 ;
      RECT 36.385 1.76 36.545 2.26 ;
      RECT 36.385 2.1 36.545 2.6 ;
      RECT 36.03 2.44 36.545 2.6 ;
      RECT 44.275 1.76 44.535 1.92 ;
      RECT 44.26 1.735 44.55 1.945 ;
    LAYER Metal2 ;
      RECT 44.305 1.695 44.505 1.985 ;
      RECT 44.015 1.74 44.505 1.94 ;
      RECT 43.815 1.74 44.215 1.94 ;
      RECT 43.56 1.74 44.015 1.94 ;
      RECT 43.305 1.74 43.76 1.94 ;
      RECT 43.015 1.74 43.505 1.94 ;
      RECT 42.725 1.74 43.215 1.94 ;
      RECT 42.525 1.74 42.925 1.94 ;
      RECT 42.27 1.74 42.725 1.94 ;
      RECT 42.015 1.74 42.47 1.94 ;
      RECT 41.725 1.74 42.215 1.94 ;
      RECT 41.435 1.74 41.925 1.94 ;
      RECT 41.235 1.74 41.635 1.94 ;
      RECT 40.98 1.74 41.435 1.94 ;
      RECT 40.725 1.74 41.18 1.94 ;
      RECT 40.435 1.74 40.925 1.94 ;
      RECT 40.145 1.74 40.635 1.94 ;
      RECT 39.945 1.74 40.345 1.94 ;
      RECT 39.69 1.74 40.145 1.94 ;
      RECT 39.435 1.74 39.89 1.94 ;
      RECT 39.145 1.74 39.635 1.94 ;
      RECT 38.855 1.74 39.345 1.94 ;
      RECT 38.655 1.74 39.055 1.94 ;
      RECT 38.4 1.74 38.855 1.94 ;
      RECT 38.145 1.74 38.6 1.94 ;
      RECT 37.855 1.74 38.345 1.94 ;
    LAYER Metal1 ;
      RECT 37.81 1.735 38.1 1.945 ;
    LAYER Metal2 ;
      RECT 37.855 1.695 38.055 1.985 ;
    LAYER Metal1 ;
      RECT 37.52 1.76 38.035 1.92 ;
      RECT 37.165 1.76 37.68 1.92 ;
      RECT 37.115 1.76 37.375 1.92 ;
      RECT 31.8 0.715 32.09 0.925 ;
    LAYER Metal2 ;
      RECT 31.845 0.675 32.045 0.965 ;
      RECT 31.845 0.72 32.3 0.92 ;
      RECT 32.1 0.38 32.3 0.92 ;
      RECT 32.1 0.38 32.555 0.58 ;
      RECT 32.355 0.38 32.76 0.58 ;
      RECT 32.56 0.38 33.015 0.58 ;
      RECT 32.815 0.38 33.37 0.58 ;
      RECT 33.17 0.38 33.725 0.58 ;
      RECT 33.525 0.38 34.08 0.58 ;
      RECT 33.88 0.38 34.435 0.58 ;
      RECT 34.235 0.38 34.79 0.58 ;
      RECT 34.59 0.38 35.145 0.58 ;
      RECT 34.945 0.38 35.5 0.58 ;
      RECT 35.3 0.38 35.565 0.58 ;
      RECT 35.365 0.38 35.855 0.58 ;
      RECT 35.655 0.38 36.21 0.58 ;
      RECT 36.01 0.38 36.565 0.58 ;
      RECT 36.365 0.38 36.82 0.58 ;
      RECT 36.62 0.38 36.955 0.58 ;
      RECT 36.755 0.38 37.21 0.58 ;
      RECT 37.01 0.38 37.345 0.58 ;
      RECT 37.145 0.38 37.7 0.58 ;
      RECT 37.5 0.38 38.055 0.58 ;
      RECT 37.855 0.38 38.345 0.58 ;
      RECT 38.145 0.38 38.6 0.58 ;
      RECT 38.4 0.38 38.855 0.58 ;
      RECT 38.655 0.38 39.055 0.58 ;
      RECT 38.855 0.38 39.345 0.58 ;
      RECT 39.145 0.38 39.345 0.92 ;
      RECT 39.145 0.72 39.635 0.92 ;
      RECT 39.435 0.72 39.89 0.92 ;
      RECT 39.69 0.72 40.145 0.92 ;
      RECT 39.945 0.72 40.345 0.92 ;
      RECT 40.145 0.72 40.345 1.26 ;
      RECT 40.145 1.06 40.345 1.6 ;
      RECT 40.145 1.4 40.345 1.94 ;
    LAYER Metal1 ;
      RECT 31.865 2.1 32.025 2.6 ;
      RECT 31.865 1.76 32.025 2.26 ;
      RECT 31.865 1.42 32.025 1.92 ;
      RECT 31.865 1.08 32.025 1.58 ;
      RECT 31.865 0.74 32.025 1.24 ;
      RECT 33.495 1.76 33.755 1.92 ;
      RECT 33.48 1.735 33.77 1.945 ;
    LAYER Metal2 ;
      RECT 33.525 1.695 33.725 1.985 ;
      RECT 33.525 1.4 33.725 1.94 ;
      RECT 33.525 1.06 33.725 1.6 ;
      RECT 33.525 0.72 33.725 1.26 ;
      RECT 33.525 0.38 33.725 0.92 ;
      RECT 28.92 2.715 29.12 3.005 ;
      RECT 28.655 2.76 29.12 2.96 ;
      RECT 28.47 2.76 28.855 2.96 ;
      RECT 28.215 2.76 28.67 2.96 ;
      RECT 28.03 2.76 28.415 2.96 ;
      RECT 27.775 2.76 28.23 2.96 ;
      RECT 27.485 2.76 27.975 2.96 ;
      RECT 27.335 2.76 27.685 2.96 ;
      RECT 27.195 2.76 27.535 2.96 ;
      RECT 26.865 2.76 27.395 2.96 ;
      RECT 26.865 2.76 27.065 3.3 ;
      RECT 26.82 3.1 27.065 3.3 ;
      RECT 26.535 3.1 27.02 3.3 ;
      RECT 26.32 3.1 26.735 3.3 ;
      RECT 26.065 3.1 26.52 3.3 ;
      RECT 25.85 3.1 26.265 3.3 ;
      RECT 25.595 3.1 26.05 3.3 ;
      RECT 25.255 3.1 25.795 3.3 ;
      RECT 24.915 3.1 25.455 3.3 ;
      RECT 24.7 3.1 25.115 3.3 ;
      RECT 24.445 3.1 24.9 3.3 ;
      RECT 24.23 3.1 24.645 3.3 ;
      RECT 23.975 3.1 24.43 3.3 ;
      RECT 23.705 3.1 24.175 3.3 ;
      RECT 23.45 3.1 23.905 3.3 ;
      RECT 23.45 2.76 23.65 3.3 ;
      RECT 23.195 2.76 23.65 2.96 ;
      RECT 22.905 2.76 23.395 2.96 ;
      RECT 22.605 2.76 23.105 2.96 ;
      RECT 22.305 2.76 22.805 2.96 ;
      RECT 22.015 2.76 22.505 2.96 ;
      RECT 21.725 2.76 22.215 2.96 ;
      RECT 21.435 2.76 21.925 2.96 ;
      RECT 21.145 2.76 21.635 2.96 ;
      RECT 20.855 2.76 21.345 2.96 ;
      RECT 20.61 2.76 21.055 2.96 ;
      RECT 20.355 2.76 20.81 2.96 ;
      RECT 20.1 2.76 20.555 2.96 ;
      RECT 19.845 2.76 20.3 2.96 ;
      RECT 19.555 2.76 20.045 2.96 ;
      RECT 19.265 2.76 19.755 2.96 ;
      RECT 19.01 2.76 19.465 2.96 ;
      RECT 18.755 2.76 19.21 2.96 ;
      RECT 18.465 2.76 18.955 2.96 ;
      RECT 18.175 2.76 18.665 2.96 ;
      RECT 17.92 2.76 18.375 2.96 ;
      RECT 17.665 2.76 18.12 2.96 ;
      RECT 17.375 2.76 17.865 2.96 ;
      RECT 17.085 2.76 17.575 2.96 ;
      RECT 16.83 2.76 17.285 2.96 ;
      RECT 16.575 2.76 17.03 2.96 ;
      RECT 16.285 2.76 16.775 2.96 ;
      RECT 15.995 2.76 16.485 2.96 ;
      RECT 15.74 2.76 16.195 2.96 ;
      RECT 15.485 2.76 15.94 2.96 ;
      RECT 15.195 2.76 15.685 2.96 ;
      RECT 14.905 2.76 15.395 2.96 ;
      RECT 14.65 2.76 15.105 2.96 ;
      RECT 14.395 2.76 14.85 2.96 ;
      RECT 14.105 2.76 14.595 2.96 ;
      RECT 13.815 2.76 14.305 2.96 ;
      RECT 13.56 2.76 14.015 2.96 ;
      RECT 13.305 2.76 13.76 2.96 ;
      RECT 13.015 2.76 13.505 2.96 ;
      RECT 12.725 2.76 13.215 2.96 ;
      RECT 12.47 2.76 12.925 2.96 ;
      RECT 12.215 2.76 12.67 2.96 ;
      RECT 11.925 2.76 12.415 2.96 ;
      RECT 11.635 2.76 12.125 2.96 ;
      RECT 11.38 2.76 11.835 2.96 ;
      RECT 11.125 2.76 11.58 2.96 ;
      RECT 10.835 2.76 11.325 2.96 ;
      RECT 10.545 2.76 11.035 2.96 ;
      RECT 10.29 2.76 10.745 2.96 ;
      RECT 10.035 2.76 10.49 2.96 ;
      RECT 9.745 2.76 10.235 2.96 ;
      RECT 9.455 2.76 9.945 2.96 ;
      RECT 9.2 2.76 9.655 2.96 ;
      RECT 8.945 2.76 9.4 2.96 ;
      RECT 8.655 2.76 9.145 2.96 ;
      RECT 8.365 2.76 8.855 2.96 ;
      RECT 8.11 2.76 8.565 2.96 ;
      RECT 8.11 2.76 8.31 3.3 ;
      RECT 7.855 3.1 8.31 3.3 ;
      RECT 7.565 3.1 8.055 3.3 ;
      RECT 7.28 3.1 7.765 3.3 ;
      RECT 7.025 3.1 7.48 3.3 ;
      RECT 6.74 3.1 7.225 3.3 ;
      RECT 6.485 3.1 6.94 3.3 ;
      RECT 6.485 2.76 6.685 3.3 ;
      RECT 6.485 2.42 6.685 2.96 ;
      RECT 6.485 2.08 6.685 2.62 ;
      RECT 6.485 1.74 6.685 2.28 ;
      RECT 6.485 1.695 6.685 1.985 ;
    LAYER Metal1 ;
      RECT 7.81 0.715 7.875 0.74 ;
      RECT 7.81 0.9 7.875 0.925 ;
      RECT 8.035 1.24 8.13 1.42 ;
      RECT 8.035 1.42 8.08 1.58 ;
      RECT 20.31 0.56 20.375 0.715 ;
      RECT 20.325 0.925 20.375 1.08 ;
      RECT 20.535 0.925 20.585 1.08 ;
      RECT 19.22 1.24 19.285 1.395 ;
      RECT 26.03 3.02 26.085 3.12 ;
      RECT 0.885 1.265 0.935 1.42 ;
      RECT 1.095 1.265 1.145 1.42 ;
      RECT 36.255 2.415 36.385 2.44 ;
      RECT 3.335 2.99 3.43 3.12 ;
      RECT 5.37 3.095 5.4 3.12 ;
      RECT 1.885 2.99 1.98 3.12 ;
      RECT 4.15 2.26 4.21 2.285 ;
      RECT 43.995 2.27 44.035 2.44 ;
      RECT 42.705 2.27 42.745 2.44 ;
      RECT 41.415 2.27 41.455 2.44 ;
      RECT 40.125 2.27 40.165 2.44 ;
    LAYER Metal2 ;
      RECT 7.225 1.355 7.28 1.4 ;
      RECT 4.455 1.355 4.51 1.4 ;
      RECT 3.745 2.96 3.8 3.005 ;
      RECT 32.045 0.675 32.1 0.72 ;
    LAYER Metal1 ;
      RECT 4.21 1.395 4.5 1.71 ;
      RECT 26.275 1.055 26.565 1.37 ;
      RECT 26.275 2.415 26.565 2.73 ;
      RECT 29.495 0.53 29.655 0.86 ;
      RECT 27.105 1.42 27.425 1.58 ;
      RECT 44.26 1.735 44.55 2.05 ;
      RECT 33.48 1.735 33.77 2.05 ;
      RECT 35.61 1.735 35.9 2.05 ;
  END
END usted_tedl_1

END LIBRARY

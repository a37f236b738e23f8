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
        RECT 29.5 2.755 29.965 2.965 ;
        RECT 29.235 2.78 29.685 2.94 ;
        RECT 28.97 2.78 29.395 2.94 ;
        RECT 28.705 2.78 29.13 2.94 ;
        RECT 28.705 2.78 28.865 3.28 ;
        RECT 28.64 3.095 28.93 3.305 ;
        RECT 6.695 1.735 6.985 1.945 ;
        RECT 6.71 1.76 6.97 1.92 ;
        RECT 29.985 1.42 30.245 1.58 ;
        RECT 29.78 1.42 30.195 1.58 ;
        RECT 29.78 1.42 29.94 1.92 ;
        RECT 29.78 1.76 29.94 2.26 ;
        RECT 29.78 2.1 29.94 2.6 ;
        RECT 29.78 2.44 29.94 2.94 ;
        RECT 28.865 2.94 28.93 3.095 ;
        RECT 6.695 1.735 6.985 2.05 ;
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
        RECT 7.3 1.08 7.46 1.58 ;
        RECT 7.045 1.08 7.46 1.24 ;
        RECT 6.76 1.08 7.205 1.24 ;
        RECT 6.505 1.08 6.92 1.24 ;
        RECT 6.215 1.08 6.665 1.24 ;
        RECT 6.08 1.08 6.375 1.24 ;
        RECT 6.08 1.08 6.24 1.58 ;
        RECT 5.825 1.42 6.24 1.58 ;
        RECT 5.825 1.42 5.985 1.92 ;
        RECT 5.985 1.58 6.01 1.735 ;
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
        RECT 24.495 3.02 24.655 3.28 ;
        RECT 28.265 3.02 28.425 3.28 ;
        RECT 31.215 2.27 31.375 3.21 ;
        RECT 33.22 2.27 33.38 3.21 ;
        RECT 37.55 2.27 37.71 3.21 ;
        RECT 39.485 2.27 39.645 3.21 ;
        RECT 40.775 2.27 40.935 3.21 ;
        RECT 42.065 2.27 42.225 3.21 ;
        RECT 43.355 2.27 43.515 3.21 ;
        RECT 44.645 2.27 44.805 3.21 ;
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
        RECT 24.495 3.12 24.655 3.86 ;
        RECT 28.265 3.12 28.425 3.86 ;
        RECT 31.215 3.12 31.375 3.86 ;
        RECT 33.22 3.12 33.38 3.86 ;
        RECT 37.55 3.12 37.71 3.86 ;
        RECT 39.485 3.12 39.645 3.86 ;
        RECT 40.775 3.12 40.935 3.86 ;
        RECT 42.065 3.12 42.225 3.86 ;
        RECT 43.355 3.12 43.515 3.86 ;
        RECT 44.645 3.12 44.805 3.86 ;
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
        RECT 24.495 0.5 24.655 0.76 ;
        RECT 28.265 0.6 28.425 0.86 ;
        RECT 31.215 0.585 31.375 0.845 ;
        RECT 35.415 0.585 35.575 0.845 ;
        RECT 38.195 0.585 38.355 0.845 ;
        RECT 39.485 0.585 39.645 0.845 ;
        RECT 40.775 0.585 40.935 0.845 ;
        RECT 42.065 0.585 42.225 0.845 ;
        RECT 43.355 0.585 43.515 0.845 ;
        RECT 44.645 0.585 44.805 0.845 ;
        RECT 0 -0.22 45.12 0.22 ;
        RECT 0.935 -0.08 1.095 0.56 ;
        RECT 2.535 -0.08 2.695 0.56 ;
        RECT 24.495 -0.08 24.655 0.56 ;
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
        RECT 28.265 0.4 28.425 0.9 ;
        RECT 28.265 -0.08 28.425 0.56 ;
        RECT 31.215 0.4 31.375 0.9 ;
        RECT 31.215 -0.08 31.375 0.56 ;
        RECT 39.485 0.4 39.645 0.9 ;
        RECT 39.485 -0.08 39.645 0.56 ;
        RECT 40.775 0.4 40.935 0.9 ;
        RECT 40.775 -0.08 40.935 0.56 ;
        RECT 42.065 0.4 42.225 0.9 ;
        RECT 42.065 -0.08 42.225 0.56 ;
        RECT 43.355 0.4 43.515 0.9 ;
        RECT 43.355 -0.08 43.515 0.56 ;
        RECT 44.645 0.4 44.805 0.9 ;
        RECT 44.645 -0.08 44.805 0.56 ;
        RECT 7.045 0.74 7.46 0.9 ;
        RECT 7.3 0.4 7.46 0.9 ;
        RECT 7.3 -0.08 7.46 0.56 ;
        RECT 38.195 0.74 38.61 0.9 ;
        RECT 38.45 0.4 38.61 0.9 ;
        RECT 38.45 -0.08 38.61 0.56 ;
        RECT 35.415 0.74 35.865 0.9 ;
        RECT 35.705 0.4 35.865 0.9 ;
        RECT 35.705 -0.08 35.865 0.56 ;
        RECT 8.385 0.4 8.545 0.9 ;
        RECT 8.385 -0.08 8.545 0.56 ;
        RECT 7.205 0.585 7.3 0.74 ;
        RECT 35.575 0.585 35.705 0.74 ;
        RECT 38.355 0.585 38.45 0.74 ;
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
      RECT 23.725 0.5 23.885 0.76 ;
      RECT 26.115 0.5 26.275 0.76 ;
      RECT 26.915 0.5 27.075 0.76 ;
      RECT 29.525 0.6 29.685 0.86 ;
      RECT 30.535 0.585 30.695 0.845 ;
      RECT 31.895 0.585 32.055 0.845 ;
      RECT 36.805 0.585 36.965 0.845 ;
      RECT 38.905 0.585 39.065 0.845 ;
      RECT 40.195 0.585 40.355 0.845 ;
      RECT 41.485 0.585 41.645 0.845 ;
      RECT 42.775 0.585 42.935 0.845 ;
      RECT 44.065 0.585 44.225 0.845 ;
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
      RECT 26.115 3.02 26.275 3.28 ;
      RECT 26.87 3.02 27.03 3.28 ;
      RECT 27.385 3.02 27.545 3.28 ;
      RECT 30.535 2.27 30.695 3.21 ;
      RECT 31.895 2.27 32.055 3.21 ;
      RECT 32.61 2.27 32.77 3.21 ;
      RECT 33.93 2.27 34.09 3.21 ;
      RECT 34.64 2.27 34.8 3.21 ;
      RECT 35.35 2.27 35.51 3.21 ;
      RECT 36.06 2.27 36.22 3.21 ;
      RECT 36.805 2.27 36.965 3.21 ;
      RECT 38.195 2.27 38.355 3.21 ;
      RECT 38.905 2.27 39.065 3.21 ;
      RECT 40.195 2.27 40.355 3.21 ;
      RECT 41.485 2.27 41.645 3.21 ;
      RECT 42.775 2.27 42.935 3.21 ;
      RECT 44.065 2.27 44.225 3.21 ;
      RECT 26.115 2.78 26.275 3.28 ;
      RECT 26.115 2.44 26.275 2.94 ;
      RECT 26.115 2.1 26.275 2.6 ;
      RECT 26.115 1.76 26.275 2.26 ;
      RECT 26.115 1.42 26.275 1.92 ;
      RECT 26.115 1.08 26.275 1.58 ;
      RECT 26.115 0.74 26.275 1.24 ;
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
      RECT 8.9 0.715 9.19 0.925 ;
    LAYER Metal2 ;
      RECT 8.945 0.675 9.145 0.965 ;
      RECT 8.945 0.72 9.4 0.92 ;
      RECT 9.2 0.72 9.4 1.26 ;
      RECT 9.2 1.06 9.4 1.6 ;
    LAYER Metal1 ;
      RECT 9.155 1.395 9.445 1.605 ;
    LAYER Metal2 ;
      RECT 9.2 1.355 9.4 1.645 ;
    LAYER Metal1 ;
      RECT 9.17 1.42 9.43 1.58 ;
      RECT 8.965 2.1 9.125 2.6 ;
      RECT 8.9 2.075 9.19 2.285 ;
    LAYER Metal2 ;
      RECT 8.945 2.035 9.145 2.325 ;
      RECT 8.945 2.08 9.4 2.28 ;
      RECT 9.2 1.74 9.4 2.28 ;
      RECT 9.2 1.4 9.4 1.94 ;
    LAYER Metal1 ;
      RECT 43.865 0.74 44.225 0.9 ;
      RECT 43.865 0.74 44.025 1.24 ;
      RECT 43.61 1.08 44.025 1.24 ;
      RECT 43.61 1.08 43.77 1.58 ;
      RECT 43.355 1.42 43.77 1.58 ;
      RECT 43.305 1.42 43.565 1.58 ;
      RECT 43.865 2.44 44.225 2.6 ;
      RECT 43.865 2.1 44.025 2.6 ;
      RECT 43.865 1.76 44.025 2.26 ;
      RECT 43.865 1.42 44.025 1.92 ;
      RECT 43.61 1.42 44.025 1.58 ;
      RECT 42.575 0.74 42.935 0.9 ;
      RECT 42.575 0.74 42.735 1.24 ;
      RECT 42.32 1.08 42.735 1.24 ;
      RECT 42.32 1.08 42.48 1.58 ;
      RECT 42.065 1.42 42.48 1.58 ;
      RECT 42.015 1.42 42.275 1.58 ;
      RECT 42.575 2.44 42.935 2.6 ;
      RECT 42.575 2.1 42.735 2.6 ;
      RECT 42.575 1.76 42.735 2.26 ;
      RECT 42.575 1.42 42.735 1.92 ;
      RECT 42.32 1.42 42.735 1.58 ;
      RECT 41.285 0.74 41.645 0.9 ;
      RECT 41.285 0.74 41.445 1.24 ;
      RECT 41.03 1.08 41.445 1.24 ;
      RECT 41.03 1.08 41.19 1.58 ;
      RECT 40.775 1.42 41.19 1.58 ;
      RECT 40.725 1.42 40.985 1.58 ;
      RECT 41.285 2.44 41.645 2.6 ;
      RECT 41.285 2.1 41.445 2.6 ;
      RECT 41.285 1.76 41.445 2.26 ;
      RECT 41.285 1.42 41.445 1.92 ;
      RECT 41.03 1.42 41.445 1.58 ;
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
      RECT 6.08 2.78 6.375 2.94 ;
      RECT 5.825 2.78 6.24 2.94 ;
      RECT 5.825 2.44 5.985 2.94 ;
      RECT 5.655 2.44 5.985 2.6 ;
      RECT 5.4 2.44 5.815 2.6 ;
      RECT 5.145 2.44 5.56 2.6 ;
      RECT 5.145 2.1 5.305 2.6 ;
      RECT 5.08 2.075 5.37 2.285 ;
    LAYER Metal2 ;
      RECT 5.125 2.035 5.325 2.325 ;
      RECT 4.945 2.08 5.325 2.28 ;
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
      RECT 5.655 0.74 5.985 0.9 ;
      RECT 5.655 0.74 5.815 1.24 ;
      RECT 5.4 1.08 5.815 1.24 ;
      RECT 5.145 1.08 5.56 1.24 ;
      RECT 5.145 1.08 5.305 1.58 ;
      RECT 5.145 1.42 5.305 1.92 ;
      RECT 5.145 1.76 5.305 2.26 ;
      RECT 23.215 0.74 23.375 1.24 ;
      RECT 23.215 1.08 23.375 1.58 ;
      RECT 22.925 1.42 23.375 1.58 ;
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
      RECT 5.335 3.095 5.625 3.305 ;
    LAYER Metal2 ;
      RECT 5.38 3.055 5.58 3.345 ;
      RECT 5.38 2.76 5.58 3.3 ;
      RECT 5.125 2.76 5.58 2.96 ;
      RECT 4.945 2.76 5.325 2.96 ;
      RECT 4.69 2.76 5.145 2.96 ;
      RECT 4.51 2.76 4.89 2.96 ;
      RECT 4.255 2.76 4.71 2.96 ;
      RECT 3.97 2.76 4.455 2.96 ;
      RECT 3.8 2.76 4.17 2.96 ;
      RECT 3.545 2.76 4 2.96 ;
    LAYER Metal1 ;
      RECT 3.5 2.755 3.79 2.965 ;
    LAYER Metal2 ;
      RECT 3.545 2.715 3.745 3.005 ;
    LAYER Metal1 ;
      RECT 23.725 2.1 23.885 2.6 ;
      RECT 23.47 2.1 23.885 2.26 ;
      RECT 23.47 1.76 23.63 2.26 ;
      RECT 23.42 1.76 23.68 1.92 ;
      RECT 24.915 2.1 25.175 2.26 ;
      RECT 24.75 2.1 25.125 2.26 ;
      RECT 24.495 2.1 24.91 2.26 ;
      RECT 24.28 2.1 24.655 2.26 ;
      RECT 24.025 2.1 24.44 2.26 ;
      RECT 23.725 2.1 24.185 2.26 ;
      RECT 23.725 0.74 24.185 0.9 ;
      RECT 24.025 0.74 24.185 1.24 ;
      RECT 24.025 1.08 24.185 1.58 ;
      RECT 24.025 1.42 24.185 1.92 ;
      RECT 24.025 1.76 24.185 2.26 ;
      RECT 33.865 3.095 34.155 3.305 ;
    LAYER Metal2 ;
      RECT 33.91 3.055 34.11 3.345 ;
      RECT 33.555 3.1 34.11 3.3 ;
      RECT 33.2 3.1 33.755 3.3 ;
      RECT 32.845 3.1 33.4 3.3 ;
      RECT 32.59 3.1 33.045 3.3 ;
    LAYER Metal1 ;
      RECT 32.545 3.095 32.835 3.305 ;
    LAYER Metal2 ;
      RECT 32.59 3.055 32.79 3.345 ;
    LAYER Metal1 ;
      RECT 35.285 3.095 35.575 3.305 ;
    LAYER Metal2 ;
      RECT 35.33 3.055 35.53 3.345 ;
      RECT 34.975 3.1 35.53 3.3 ;
      RECT 34.62 3.1 35.175 3.3 ;
      RECT 34.265 3.1 34.82 3.3 ;
      RECT 33.91 3.1 34.465 3.3 ;
    LAYER Metal1 ;
      RECT 36.67 3.12 36.965 3.28 ;
      RECT 36.605 3.095 36.895 3.305 ;
    LAYER Metal2 ;
      RECT 36.65 3.055 36.85 3.345 ;
      RECT 36.395 3.1 36.85 3.3 ;
      RECT 36.04 3.1 36.595 3.3 ;
      RECT 35.685 3.1 36.24 3.3 ;
      RECT 35.395 3.1 35.885 3.3 ;
      RECT 35.33 3.1 35.595 3.3 ;
    LAYER Metal1 ;
      RECT 38.13 3.095 38.42 3.305 ;
    LAYER Metal2 ;
      RECT 38.175 3.055 38.375 3.345 ;
      RECT 37.885 3.1 38.375 3.3 ;
      RECT 37.53 3.1 38.085 3.3 ;
      RECT 37.175 3.1 37.73 3.3 ;
      RECT 37.04 3.1 37.375 3.3 ;
      RECT 36.785 3.1 37.24 3.3 ;
      RECT 36.65 3.1 36.985 3.3 ;
    LAYER Metal1 ;
      RECT 38.84 2.415 39.13 2.625 ;
    LAYER Metal2 ;
      RECT 38.885 2.375 39.085 2.665 ;
      RECT 38.685 2.42 39.085 2.62 ;
      RECT 38.43 2.42 38.885 2.62 ;
      RECT 38.175 2.42 38.63 2.62 ;
      RECT 37.885 2.42 38.375 2.62 ;
      RECT 37.53 2.42 38.085 2.62 ;
      RECT 37.175 2.42 37.73 2.62 ;
      RECT 37.175 2.08 37.375 2.62 ;
      RECT 37.04 2.08 37.375 2.28 ;
      RECT 36.785 2.08 37.24 2.28 ;
      RECT 36.65 2.08 36.985 2.28 ;
      RECT 36.65 1.74 36.85 2.28 ;
      RECT 36.395 1.74 36.85 1.94 ;
      RECT 36.04 1.74 36.595 1.94 ;
      RECT 35.685 1.74 36.24 1.94 ;
    LAYER Metal1 ;
      RECT 35.64 1.735 35.93 1.945 ;
    LAYER Metal2 ;
      RECT 35.685 1.695 35.885 1.985 ;
    LAYER Metal1 ;
      RECT 35.655 1.76 35.915 1.92 ;
      RECT 38.905 0.74 39.065 1.24 ;
      RECT 38.905 1.08 39.065 1.58 ;
      RECT 38.905 1.42 39.065 1.92 ;
      RECT 38.905 1.76 39.065 2.26 ;
      RECT 38.905 2.1 39.065 2.6 ;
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
      RECT 7.81 0.715 8.1 0.925 ;
    LAYER Metal2 ;
      RECT 7.855 0.675 8.055 0.965 ;
      RECT 7.855 0.38 8.055 0.92 ;
      RECT 7.565 0.38 8.055 0.58 ;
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
      RECT 8.065 1.395 8.355 1.605 ;
    LAYER Metal2 ;
      RECT 8.11 1.355 8.31 1.645 ;
      RECT 8.11 1.06 8.31 1.6 ;
      RECT 8.11 0.72 8.31 1.26 ;
      RECT 8.11 0.38 8.31 0.92 ;
      RECT 7.855 0.38 8.31 0.58 ;
    LAYER Metal1 ;
      RECT 7.81 2.415 8.1 2.625 ;
    LAYER Metal2 ;
      RECT 7.855 2.375 8.055 2.665 ;
      RECT 7.855 2.42 8.31 2.62 ;
      RECT 8.11 2.08 8.31 2.62 ;
      RECT 8.11 1.74 8.31 2.28 ;
      RECT 8.11 1.4 8.31 1.94 ;
    LAYER Metal1 ;
      RECT 26.87 0.74 27.075 0.9 ;
      RECT 26.585 0.74 27.03 0.9 ;
      RECT 26.52 0.715 26.81 0.925 ;
    LAYER Metal2 ;
      RECT 26.565 0.675 26.765 0.965 ;
      RECT 26.35 0.72 26.765 0.92 ;
      RECT 26.095 0.72 26.55 0.92 ;
      RECT 25.88 0.72 26.295 0.92 ;
      RECT 25.625 0.72 26.08 0.92 ;
      RECT 25.285 0.72 25.825 0.92 ;
    LAYER Metal1 ;
      RECT 25.24 0.715 25.53 0.925 ;
    LAYER Metal2 ;
      RECT 25.285 0.675 25.485 0.965 ;
    LAYER Metal1 ;
      RECT 25.305 0.74 25.465 1.24 ;
      RECT 25.305 1.08 25.465 1.58 ;
      RECT 24.965 1.42 25.465 1.58 ;
      RECT 24.75 1.42 25.125 1.58 ;
      RECT 24.495 1.42 24.91 1.58 ;
      RECT 24.445 1.42 24.705 1.58 ;
      RECT 29.235 0.74 29.685 0.9 ;
      RECT 28.97 0.74 29.395 0.9 ;
      RECT 28.905 0.715 29.195 0.925 ;
    LAYER Metal2 ;
      RECT 28.95 0.675 29.15 0.965 ;
      RECT 28.685 0.72 29.15 0.92 ;
      RECT 28.5 0.72 28.885 0.92 ;
      RECT 28.245 0.72 28.7 0.92 ;
      RECT 28.06 0.72 28.445 0.92 ;
      RECT 27.805 0.72 28.26 0.92 ;
      RECT 27.515 0.72 28.005 0.92 ;
      RECT 27.365 0.72 27.715 0.92 ;
      RECT 27.225 0.72 27.565 0.92 ;
      RECT 26.895 0.72 27.425 0.92 ;
      RECT 26.85 0.72 27.095 0.92 ;
      RECT 26.565 0.72 27.05 0.92 ;
    LAYER Metal1 ;
      RECT 27.385 2.78 27.545 3.28 ;
      RECT 27.385 2.44 27.545 2.94 ;
      RECT 27.32 2.415 27.61 2.625 ;
    LAYER Metal2 ;
      RECT 27.365 2.375 27.565 2.665 ;
      RECT 27.365 2.42 27.715 2.62 ;
      RECT 27.515 2.42 28.005 2.62 ;
      RECT 27.805 2.42 28.26 2.62 ;
      RECT 28.06 2.42 28.445 2.62 ;
      RECT 28.245 2.08 28.445 2.62 ;
      RECT 28.245 1.74 28.445 2.28 ;
      RECT 28.245 1.4 28.445 1.94 ;
      RECT 28.245 1.06 28.445 1.6 ;
      RECT 28.245 0.72 28.445 1.26 ;
    LAYER Metal1 ;
      RECT 26.87 3.12 27.075 3.28 ;
      RECT 26.915 3.12 27.405 3.28 ;
      RECT 27.245 3.12 27.545 3.28 ;
      RECT 30.535 0.74 30.985 0.9 ;
      RECT 30.825 0.74 30.985 1.24 ;
      RECT 30.825 1.08 31.24 1.24 ;
      RECT 31.08 1.08 31.24 1.58 ;
      RECT 31.08 1.42 31.375 1.58 ;
      RECT 31.215 1.42 31.63 1.58 ;
      RECT 31.42 1.42 31.68 1.58 ;
      RECT 30.535 2.1 30.695 2.6 ;
      RECT 30.535 1.76 30.695 2.26 ;
      RECT 30.535 1.42 30.695 1.92 ;
      RECT 30.535 1.08 30.695 1.58 ;
      RECT 30.535 1.08 30.985 1.24 ;
      RECT 36.365 1.42 36.625 1.58 ;
      RECT 36.415 1.08 36.575 1.58 ;
      RECT 36.06 1.08 36.575 1.24 ;
      RECT 35.705 1.08 36.22 1.24 ;
      RECT 35.415 1.08 35.865 1.24 ;
      RECT 35.35 1.08 35.575 1.24 ;
      RECT 34.995 1.08 35.51 1.24 ;
      RECT 34.945 1.08 35.205 1.24 ;
      RECT 39.995 0.74 40.355 0.9 ;
      RECT 39.995 0.74 40.155 1.24 ;
      RECT 39.74 1.08 40.155 1.24 ;
      RECT 39.74 1.08 39.9 1.58 ;
      RECT 39.69 1.42 39.95 1.58 ;
      RECT 39.995 2.44 40.355 2.6 ;
      RECT 39.995 2.1 40.155 2.6 ;
      RECT 39.995 1.76 40.155 2.26 ;
      RECT 39.995 1.42 40.155 1.92 ;
      RECT 39.74 1.42 40.155 1.58 ;
      RECT 32.815 1.42 33.075 1.58 ;
      RECT 32.865 1.08 33.025 1.58 ;
      RECT 32.865 1.08 33.38 1.24 ;
      RECT 33.22 1.08 33.735 1.24 ;
      RECT 33.575 1.08 34.09 1.24 ;
      RECT 33.93 1.08 34.445 1.24 ;
      RECT 34.22 1.055 34.51 1.265 ;
    LAYER Metal2 ;
      RECT 34.265 1.015 34.465 1.305 ;
      RECT 34.265 1.06 34.82 1.26 ;
      RECT 34.62 1.06 35.175 1.26 ;
      RECT 34.975 1.06 35.53 1.26 ;
      RECT 35.33 1.06 35.595 1.26 ;
      RECT 35.395 1.06 35.885 1.26 ;
      RECT 35.685 1.06 36.24 1.26 ;
      RECT 36.04 1.06 36.595 1.26 ;
      RECT 36.395 1.06 36.85 1.26 ;
      RECT 36.65 1.06 36.985 1.26 ;
      RECT 36.785 1.06 37.24 1.26 ;
      RECT 37.04 1.06 37.375 1.26 ;
      RECT 37.175 1.06 37.73 1.26 ;
    LAYER Metal1 ;
      RECT 37.485 1.055 37.775 1.265 ;
    LAYER Metal2 ;
      RECT 37.53 1.015 37.73 1.305 ;
    LAYER Metal1 ;
      RECT 37.55 1.08 38.065 1.24 ;
      RECT 37.905 1.08 38.355 1.24 ;
      RECT 38.195 1.08 38.61 1.24 ;
      RECT 38.45 1.08 38.61 1.58 ;
      RECT 38.4 1.42 38.66 1.58 ;
      RECT 18.775 0.74 18.935 1.24 ;
      RECT 18.775 1.08 19.19 1.24 ;
      RECT 19.03 1.08 19.445 1.24 ;
      RECT 19.285 1.08 19.445 1.58 ;
      RECT 19.235 1.42 19.495 1.58 ;
      RECT 18.775 2.1 18.935 2.6 ;
      RECT 18.775 1.76 18.935 2.26 ;
      RECT 18.775 1.42 18.935 1.92 ;
      RECT 18.775 1.08 18.935 1.58 ;
      RECT 26.865 2.44 27.125 2.6 ;
      RECT 26.85 2.415 27.14 2.625 ;
    LAYER Metal2 ;
      RECT 26.895 2.375 27.095 2.665 ;
      RECT 26.85 2.42 27.095 2.62 ;
      RECT 26.565 2.42 27.05 2.62 ;
      RECT 26.35 2.42 26.765 2.62 ;
      RECT 26.095 2.42 26.55 2.62 ;
      RECT 25.88 2.42 26.295 2.62 ;
      RECT 25.625 2.42 26.08 2.62 ;
      RECT 25.285 2.42 25.825 2.62 ;
      RECT 24.945 2.42 25.485 2.62 ;
      RECT 24.73 2.42 25.145 2.62 ;
      RECT 24.475 2.42 24.93 2.62 ;
      RECT 24.475 2.08 24.675 2.62 ;
      RECT 24.26 2.08 24.675 2.28 ;
      RECT 24.005 2.08 24.46 2.28 ;
      RECT 23.705 2.08 24.205 2.28 ;
      RECT 23.45 2.08 23.905 2.28 ;
      RECT 23.195 2.08 23.65 2.28 ;
      RECT 22.905 2.08 23.395 2.28 ;
      RECT 22.605 2.08 23.105 2.28 ;
      RECT 22.305 2.08 22.805 2.28 ;
      RECT 22.015 2.08 22.505 2.28 ;
      RECT 21.725 2.08 22.215 2.28 ;
      RECT 21.435 2.08 21.925 2.28 ;
      RECT 21.145 2.08 21.635 2.28 ;
      RECT 20.855 2.08 21.345 2.28 ;
      RECT 20.61 2.08 21.055 2.28 ;
      RECT 20.355 2.08 20.81 2.28 ;
      RECT 20.1 2.08 20.555 2.28 ;
      RECT 19.845 2.08 20.3 2.28 ;
      RECT 19.555 2.08 20.045 2.28 ;
      RECT 19.265 2.08 19.755 2.28 ;
      RECT 19.01 2.08 19.465 2.28 ;
      RECT 18.755 2.08 19.21 2.28 ;
    LAYER Metal1 ;
      RECT 18.71 2.075 19 2.285 ;
    LAYER Metal2 ;
      RECT 18.755 2.035 18.955 2.325 ;
    LAYER Metal1 ;
      RECT 26.535 1.42 26.795 1.58 ;
      RECT 26.52 1.395 26.81 1.605 ;
    LAYER Metal2 ;
      RECT 26.565 1.355 26.765 1.645 ;
      RECT 26.565 1.4 27.05 1.6 ;
      RECT 26.85 1.4 27.05 1.94 ;
      RECT 26.85 1.74 27.095 1.94 ;
      RECT 26.895 1.74 27.425 1.94 ;
      RECT 27.225 1.74 27.565 1.94 ;
      RECT 27.365 1.74 27.715 1.94 ;
      RECT 27.515 1.74 28.005 1.94 ;
    LAYER Metal1 ;
      RECT 27.76 1.735 28.05 1.945 ;
    LAYER Metal2 ;
      RECT 27.805 1.695 28.005 1.985 ;
    LAYER Metal1 ;
      RECT 27.775 1.76 28.035 1.92 ;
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
      RECT 22.015 0.38 22.505 0.58 ;
      RECT 22.305 0.38 22.805 0.58 ;
      RECT 22.605 0.38 23.105 0.58 ;
      RECT 22.905 0.38 23.395 0.58 ;
      RECT 23.195 0.38 23.65 0.58 ;
      RECT 23.45 0.38 23.65 0.92 ;
      RECT 23.45 0.72 23.905 0.92 ;
      RECT 23.705 0.72 24.205 0.92 ;
      RECT 24.005 0.72 24.46 0.92 ;
      RECT 24.26 0.72 24.675 0.92 ;
      RECT 24.475 0.72 24.93 0.92 ;
      RECT 24.73 0.72 24.93 1.26 ;
      RECT 24.73 1.06 24.93 1.6 ;
      RECT 24.73 1.4 25.145 1.6 ;
      RECT 24.945 1.4 25.485 1.6 ;
      RECT 25.285 1.4 25.825 1.6 ;
      RECT 25.625 1.4 25.825 1.94 ;
      RECT 25.625 1.74 26.08 1.94 ;
      RECT 25.88 1.74 26.295 1.94 ;
      RECT 26.095 1.74 26.55 1.94 ;
      RECT 26.35 1.74 26.765 1.94 ;
      RECT 26.565 1.74 27.05 1.94 ;
    LAYER Metal1 ;
      RECT 19.865 2.44 20.28 2.6 ;
      RECT 20.12 2.1 20.28 2.6 ;
      RECT 20.12 1.76 20.28 2.26 ;
      RECT 20.12 1.42 20.28 1.92 ;
      RECT 20.12 1.42 20.535 1.58 ;
      RECT 20.375 1.08 20.535 1.58 ;
      RECT 20.375 0.74 20.535 1.24 ;
      RECT 29.185 1.42 29.445 1.58 ;
      RECT 29.235 1.42 29.395 1.92 ;
      RECT 29.235 1.76 29.395 2.26 ;
      RECT 29.17 2.075 29.46 2.285 ;
    LAYER Metal2 ;
      RECT 29.215 2.035 29.415 2.325 ;
      RECT 29.215 2.08 29.705 2.28 ;
      RECT 29.505 2.08 29.96 2.28 ;
      RECT 29.76 2.08 30.215 2.28 ;
      RECT 30.015 2.08 30.47 2.28 ;
      RECT 30.27 2.08 30.715 2.28 ;
      RECT 30.515 2.08 31.005 2.28 ;
      RECT 30.805 2.08 31.26 2.28 ;
      RECT 31.06 2.08 31.395 2.28 ;
      RECT 31.195 2.08 31.65 2.28 ;
      RECT 31.45 2.08 31.785 2.28 ;
      RECT 31.585 2.08 32.075 2.28 ;
      RECT 31.875 2.08 32.075 2.62 ;
      RECT 31.875 2.42 32.33 2.62 ;
      RECT 32.13 2.42 32.585 2.62 ;
      RECT 32.385 2.42 32.79 2.62 ;
      RECT 32.59 2.42 33.045 2.62 ;
      RECT 32.845 2.42 33.4 2.62 ;
      RECT 33.2 2.42 33.755 2.62 ;
      RECT 33.555 2.42 34.11 2.62 ;
      RECT 33.91 2.42 34.465 2.62 ;
      RECT 34.265 2.42 34.82 2.62 ;
    LAYER Metal1 ;
      RECT 34.575 2.415 34.865 2.625 ;
    LAYER Metal2 ;
      RECT 34.62 2.375 34.82 2.665 ;
    LAYER Metal1 ;
      RECT 27.195 1.42 27.455 1.58 ;
      RECT 27.245 1.42 27.545 1.58 ;
      RECT 27.385 1.08 27.545 1.58 ;
      RECT 27.385 1.08 27.695 1.24 ;
      RECT 27.535 1.08 27.985 1.24 ;
      RECT 27.825 1.08 28.24 1.24 ;
      RECT 28.08 1.08 28.425 1.24 ;
      RECT 28.265 1.08 28.68 1.24 ;
      RECT 28.52 1.08 28.68 1.58 ;
      RECT 28.52 1.42 28.865 1.58 ;
      RECT 28.705 1.42 29.13 1.58 ;
      RECT 28.97 1.42 29.395 1.58 ;
      RECT 35.995 2.415 36.285 2.625 ;
    LAYER Metal2 ;
      RECT 36.04 2.375 36.24 2.665 ;
      RECT 35.685 2.42 36.24 2.62 ;
      RECT 35.395 2.42 35.885 2.62 ;
      RECT 35.33 2.42 35.595 2.62 ;
      RECT 34.975 2.42 35.53 2.62 ;
      RECT 34.62 2.42 35.175 2.62 ;
    LAYER Metal1 ;
      RECT 36.805 0.74 36.965 1.24 ;
      RECT 36.805 1.08 36.965 1.58 ;
      RECT 36.805 1.42 36.965 1.92 ;
      RECT 36.67 1.76 36.965 1.92 ;
      RECT 36.415 1.76 36.83 1.92 ;
      RECT 36.415 1.76 36.575 2.26 ;
      RECT 36.415 2.1 36.575 2.6 ;
      RECT 36.06 2.44 36.575 2.6 ;
      RECT 44.305 1.76 44.565 1.92 ;
      RECT 44.29 1.735 44.58 1.945 ;
    LAYER Metal2 ;
      RECT 44.335 1.695 44.535 1.985 ;
      RECT 44.045 1.74 44.535 1.94 ;
      RECT 43.845 1.74 44.245 1.94 ;
      RECT 43.59 1.74 44.045 1.94 ;
      RECT 43.335 1.74 43.79 1.94 ;
      RECT 43.045 1.74 43.535 1.94 ;
      RECT 42.755 1.74 43.245 1.94 ;
      RECT 42.555 1.74 42.955 1.94 ;
      RECT 42.3 1.74 42.755 1.94 ;
      RECT 42.045 1.74 42.5 1.94 ;
      RECT 41.755 1.74 42.245 1.94 ;
      RECT 41.465 1.74 41.955 1.94 ;
      RECT 41.265 1.74 41.665 1.94 ;
      RECT 41.01 1.74 41.465 1.94 ;
      RECT 40.755 1.74 41.21 1.94 ;
      RECT 40.465 1.74 40.955 1.94 ;
      RECT 40.175 1.74 40.665 1.94 ;
      RECT 39.975 1.74 40.375 1.94 ;
      RECT 39.72 1.74 40.175 1.94 ;
      RECT 39.465 1.74 39.92 1.94 ;
      RECT 39.175 1.74 39.665 1.94 ;
      RECT 38.885 1.74 39.375 1.94 ;
      RECT 38.685 1.74 39.085 1.94 ;
      RECT 38.43 1.74 38.885 1.94 ;
      RECT 38.175 1.74 38.63 1.94 ;
      RECT 37.885 1.74 38.375 1.94 ;
    LAYER Metal1 ;
      RECT 37.84 1.735 38.13 1.945 ;
    LAYER Metal2 ;
      RECT 37.885 1.695 38.085 1.985 ;
    LAYER Metal1 ;
      RECT 37.55 1.76 38.065 1.92 ;
      RECT 37.195 1.76 37.71 1.92 ;
      RECT 37.145 1.76 37.405 1.92 ;
      RECT 31.83 0.715 32.12 0.925 ;
    LAYER Metal2 ;
      RECT 31.875 0.675 32.075 0.965 ;
      RECT 31.875 0.72 32.33 0.92 ;
      RECT 32.13 0.38 32.33 0.92 ;
      RECT 32.13 0.38 32.585 0.58 ;
      RECT 32.385 0.38 32.79 0.58 ;
      RECT 32.59 0.38 33.045 0.58 ;
      RECT 32.845 0.38 33.4 0.58 ;
      RECT 33.2 0.38 33.755 0.58 ;
      RECT 33.555 0.38 34.11 0.58 ;
      RECT 33.91 0.38 34.465 0.58 ;
      RECT 34.265 0.38 34.82 0.58 ;
      RECT 34.62 0.38 35.175 0.58 ;
      RECT 34.975 0.38 35.53 0.58 ;
      RECT 35.33 0.38 35.595 0.58 ;
      RECT 35.395 0.38 35.885 0.58 ;
      RECT 35.685 0.38 36.24 0.58 ;
      RECT 36.04 0.38 36.595 0.58 ;
      RECT 36.395 0.38 36.85 0.58 ;
      RECT 36.65 0.38 36.985 0.58 ;
      RECT 36.785 0.38 37.24 0.58 ;
      RECT 37.04 0.38 37.375 0.58 ;
      RECT 37.175 0.38 37.73 0.58 ;
      RECT 37.53 0.38 38.085 0.58 ;
      RECT 37.885 0.38 38.375 0.58 ;
      RECT 38.175 0.38 38.63 0.58 ;
      RECT 38.43 0.38 38.885 0.58 ;
      RECT 38.685 0.38 39.085 0.58 ;
      RECT 38.885 0.38 39.375 0.58 ;
      RECT 39.175 0.38 39.375 0.92 ;
      RECT 39.175 0.72 39.665 0.92 ;
      RECT 39.465 0.72 39.92 0.92 ;
      RECT 39.72 0.72 40.175 0.92 ;
      RECT 39.975 0.72 40.375 0.92 ;
      RECT 40.175 0.72 40.375 1.26 ;
      RECT 40.175 1.06 40.375 1.6 ;
      RECT 40.175 1.4 40.375 1.94 ;
    LAYER Metal1 ;
      RECT 31.895 2.1 32.055 2.6 ;
      RECT 31.895 1.76 32.055 2.26 ;
      RECT 31.895 1.42 32.055 1.92 ;
      RECT 31.895 1.08 32.055 1.58 ;
      RECT 31.895 0.74 32.055 1.24 ;
      RECT 33.525 1.76 33.785 1.92 ;
      RECT 33.51 1.735 33.8 1.945 ;
    LAYER Metal2 ;
      RECT 33.555 1.695 33.755 1.985 ;
      RECT 33.555 1.4 33.755 1.94 ;
      RECT 33.555 1.06 33.755 1.6 ;
      RECT 33.555 0.72 33.755 1.26 ;
      RECT 33.555 0.38 33.755 0.92 ;
      RECT 28.685 3.055 28.885 3.345 ;
      RECT 28.5 3.1 28.885 3.3 ;
      RECT 28.245 3.1 28.7 3.3 ;
      RECT 28.06 3.1 28.445 3.3 ;
      RECT 27.805 3.1 28.26 3.3 ;
      RECT 27.515 3.1 28.005 3.3 ;
      RECT 27.365 3.1 27.715 3.3 ;
      RECT 27.225 3.1 27.565 3.3 ;
      RECT 26.895 3.1 27.425 3.3 ;
      RECT 26.85 3.1 27.095 3.3 ;
      RECT 26.565 3.1 27.05 3.3 ;
      RECT 26.35 3.1 26.765 3.3 ;
      RECT 26.095 3.1 26.55 3.3 ;
      RECT 25.88 3.1 26.295 3.3 ;
      RECT 25.625 3.1 26.08 3.3 ;
      RECT 25.285 3.1 25.825 3.3 ;
      RECT 24.945 3.1 25.485 3.3 ;
      RECT 24.73 3.1 25.145 3.3 ;
      RECT 24.475 3.1 24.93 3.3 ;
      RECT 24.26 3.1 24.675 3.3 ;
      RECT 24.005 3.1 24.46 3.3 ;
      RECT 23.705 3.1 24.205 3.3 ;
      RECT 23.45 3.1 23.905 3.3 ;
      RECT 23.195 3.1 23.65 3.3 ;
      RECT 22.905 3.1 23.395 3.3 ;
      RECT 22.605 3.1 23.105 3.3 ;
      RECT 22.305 3.1 22.805 3.3 ;
      RECT 22.015 3.1 22.505 3.3 ;
      RECT 21.725 3.1 22.215 3.3 ;
      RECT 21.435 3.1 21.925 3.3 ;
      RECT 21.145 3.1 21.635 3.3 ;
      RECT 20.855 3.1 21.345 3.3 ;
      RECT 20.61 3.1 21.055 3.3 ;
      RECT 20.355 3.1 20.81 3.3 ;
      RECT 20.1 3.1 20.555 3.3 ;
      RECT 19.845 3.1 20.3 3.3 ;
      RECT 19.555 3.1 20.045 3.3 ;
      RECT 19.265 3.1 19.755 3.3 ;
      RECT 19.01 3.1 19.465 3.3 ;
      RECT 18.755 3.1 19.21 3.3 ;
      RECT 18.465 3.1 18.955 3.3 ;
      RECT 18.175 3.1 18.665 3.3 ;
      RECT 17.92 3.1 18.375 3.3 ;
      RECT 17.665 3.1 18.12 3.3 ;
      RECT 17.375 3.1 17.865 3.3 ;
      RECT 17.085 3.1 17.575 3.3 ;
      RECT 16.83 3.1 17.285 3.3 ;
      RECT 16.575 3.1 17.03 3.3 ;
      RECT 16.285 3.1 16.775 3.3 ;
      RECT 15.995 3.1 16.485 3.3 ;
      RECT 15.74 3.1 16.195 3.3 ;
      RECT 15.485 3.1 15.94 3.3 ;
      RECT 15.195 3.1 15.685 3.3 ;
      RECT 14.905 3.1 15.395 3.3 ;
      RECT 14.65 3.1 15.105 3.3 ;
      RECT 14.395 3.1 14.85 3.3 ;
      RECT 14.105 3.1 14.595 3.3 ;
      RECT 13.815 3.1 14.305 3.3 ;
      RECT 13.56 3.1 14.015 3.3 ;
      RECT 13.305 3.1 13.76 3.3 ;
      RECT 13.015 3.1 13.505 3.3 ;
      RECT 12.725 3.1 13.215 3.3 ;
      RECT 12.47 3.1 12.925 3.3 ;
      RECT 12.215 3.1 12.67 3.3 ;
      RECT 11.925 3.1 12.415 3.3 ;
      RECT 11.635 3.1 12.125 3.3 ;
      RECT 11.38 3.1 11.835 3.3 ;
      RECT 11.125 3.1 11.58 3.3 ;
      RECT 10.835 3.1 11.325 3.3 ;
      RECT 10.545 3.1 11.035 3.3 ;
      RECT 10.29 3.1 10.745 3.3 ;
      RECT 10.035 3.1 10.49 3.3 ;
      RECT 9.745 3.1 10.235 3.3 ;
      RECT 9.455 3.1 9.945 3.3 ;
      RECT 9.2 3.1 9.655 3.3 ;
      RECT 8.945 3.1 9.4 3.3 ;
      RECT 8.655 3.1 9.145 3.3 ;
      RECT 8.365 3.1 8.855 3.3 ;
      RECT 8.11 3.1 8.565 3.3 ;
      RECT 7.855 3.1 8.31 3.3 ;
      RECT 7.565 3.1 8.055 3.3 ;
      RECT 7.28 3.1 7.765 3.3 ;
      RECT 7.025 3.1 7.48 3.3 ;
      RECT 6.74 3.1 7.225 3.3 ;
      RECT 6.74 2.76 6.94 3.3 ;
      RECT 6.74 2.42 6.94 2.96 ;
      RECT 6.74 2.08 6.94 2.62 ;
      RECT 6.74 1.74 6.94 2.28 ;
      RECT 6.74 1.695 6.94 1.985 ;
    LAYER Metal1 ;
      RECT 20.31 0.56 20.375 0.715 ;
      RECT 20.025 2.27 20.12 2.44 ;
      RECT 26.81 0.715 26.915 0.74 ;
      RECT 0.885 1.265 0.935 1.42 ;
      RECT 1.095 1.265 1.145 1.42 ;
      RECT 36.285 2.415 36.415 2.44 ;
      RECT 3.335 2.99 3.43 3.12 ;
      RECT 1.885 2.99 1.98 3.12 ;
      RECT 4.15 2.26 4.21 2.285 ;
      RECT 5.305 2.285 5.37 2.44 ;
      RECT 44.025 2.27 44.065 2.44 ;
      RECT 42.735 2.27 42.775 2.44 ;
      RECT 41.445 2.27 41.485 2.44 ;
      RECT 40.155 2.27 40.195 2.44 ;
    LAYER Metal2 ;
      RECT 9.145 0.92 9.2 0.965 ;
      RECT 9.145 2.035 9.2 2.08 ;
      RECT 8.055 0.58 8.11 0.965 ;
      RECT 4.455 1.355 4.51 1.4 ;
      RECT 8.055 2.375 8.11 2.42 ;
      RECT 26.765 1.6 26.85 1.645 ;
      RECT 26.565 1.645 26.85 1.74 ;
      RECT 32.075 0.675 32.13 0.72 ;
    LAYER Metal1 ;
      RECT 8.965 0.53 9.125 0.845 ;
      RECT 9.155 1.395 9.445 1.71 ;
      RECT 7.875 0.53 8.035 0.845 ;
      RECT 4.21 1.395 4.5 1.71 ;
      RECT 8.065 1.395 8.355 1.71 ;
      RECT 26.52 1.395 26.81 1.71 ;
      RECT 27.76 1.735 28.05 2.05 ;
      RECT 26.85 2.415 27.14 2.73 ;
      RECT 5.4 2.91 5.56 3.25 ;
      RECT 44.29 1.735 44.58 2.05 ;
      RECT 33.51 1.735 33.8 2.05 ;
      RECT 35.64 1.735 35.93 2.05 ;
  END
END usted_tedl_1

END LIBRARY

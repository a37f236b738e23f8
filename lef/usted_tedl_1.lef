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
        RECT 29.59 2.755 30.055 2.965 ;
        RECT 29.87 2.44 30.03 2.94 ;
        RECT 29.87 2.1 30.03 2.6 ;
        RECT 29.87 1.76 30.03 2.26 ;
        RECT 29.87 1.42 30.03 1.92 ;
        RECT 29.87 1.08 30.03 1.58 ;
        RECT 29.87 1.08 30.285 1.24 ;
        RECT 30.125 0.74 30.285 1.24 ;
        RECT 30.06 0.715 30.35 0.925 ;
        RECT 6.695 1.735 6.985 1.945 ;
        RECT 6.71 1.76 6.97 1.92 ;
        RECT 30.075 1.08 30.335 1.24 ;
        RECT 30.06 0.925 30.125 1.08 ;
        RECT 30.285 0.925 30.335 1.08 ;
        RECT 6.695 1.735 6.985 2.05 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.63 1.735 6.01 1.945 ;
        RECT 5.655 1.42 5.815 1.92 ;
        RECT 5.605 1.42 5.865 1.58 ;
        RECT 7.25 1.42 7.51 1.58 ;
        RECT 7.3 1.08 7.46 1.58 ;
        RECT 7.045 1.08 7.46 1.24 ;
        RECT 6.76 1.08 7.205 1.24 ;
        RECT 6.505 1.08 6.92 1.24 ;
        RECT 6.215 1.08 6.665 1.24 ;
        RECT 6.08 1.08 6.375 1.24 ;
        RECT 6.08 1.08 6.24 1.58 ;
        RECT 5.825 1.42 6.24 1.58 ;
        RECT 5.655 1.42 5.985 1.58 ;
        RECT 5.63 1.58 5.655 1.735 ;
        RECT 5.815 1.58 6.01 1.735 ;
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
        RECT 20.63 1.08 21.035 1.24 ;
        RECT 20.375 1.08 20.79 1.24 ;
        RECT 20.325 1.08 20.585 1.24 ;
        RECT 20.325 2.44 20.585 2.6 ;
        RECT 20.375 2.44 20.535 2.94 ;
        RECT 20.375 2.78 20.79 2.94 ;
        RECT 20.63 2.78 21.035 2.94 ;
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
        RECT 22.655 2.99 22.815 3.25 ;
        RECT 24.585 3.02 24.745 3.28 ;
        RECT 28.355 3.02 28.515 3.28 ;
        RECT 31.305 2.27 31.465 3.21 ;
        RECT 33.31 2.27 33.47 3.21 ;
        RECT 37.64 2.27 37.8 3.21 ;
        RECT 39.575 2.27 39.735 3.21 ;
        RECT 40.865 2.27 41.025 3.21 ;
        RECT 42.155 2.27 42.315 3.21 ;
        RECT 43.445 2.27 43.605 3.21 ;
        RECT 44.735 2.27 44.895 3.21 ;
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
        RECT 22.655 3.12 22.815 3.86 ;
        RECT 24.585 3.12 24.745 3.86 ;
        RECT 28.355 3.12 28.515 3.86 ;
        RECT 31.305 3.12 31.465 3.86 ;
        RECT 33.31 3.12 33.47 3.86 ;
        RECT 37.64 3.12 37.8 3.86 ;
        RECT 39.575 3.12 39.735 3.86 ;
        RECT 40.865 3.12 41.025 3.86 ;
        RECT 42.155 3.12 42.315 3.86 ;
        RECT 43.445 3.12 43.605 3.86 ;
        RECT 44.735 3.12 44.895 3.86 ;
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
        RECT 22.655 0.5 22.815 0.76 ;
        RECT 24.585 0.5 24.745 0.76 ;
        RECT 28.355 0.6 28.515 0.86 ;
        RECT 31.305 0.585 31.465 0.845 ;
        RECT 35.505 0.585 35.665 0.845 ;
        RECT 38.285 0.585 38.445 0.845 ;
        RECT 39.575 0.585 39.735 0.845 ;
        RECT 40.865 0.585 41.025 0.845 ;
        RECT 42.155 0.585 42.315 0.845 ;
        RECT 43.445 0.585 43.605 0.845 ;
        RECT 44.735 0.585 44.895 0.845 ;
        RECT 0 -0.22 45.12 0.22 ;
        RECT 0.935 -0.08 1.095 0.56 ;
        RECT 2.535 -0.08 2.695 0.56 ;
        RECT 22.655 -0.08 22.815 0.56 ;
        RECT 24.585 -0.08 24.745 0.56 ;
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
        RECT 28.355 0.4 28.515 0.9 ;
        RECT 28.355 -0.08 28.515 0.56 ;
        RECT 31.305 0.4 31.465 0.9 ;
        RECT 31.305 -0.08 31.465 0.56 ;
        RECT 39.575 0.4 39.735 0.9 ;
        RECT 39.575 -0.08 39.735 0.56 ;
        RECT 40.865 0.4 41.025 0.9 ;
        RECT 40.865 -0.08 41.025 0.56 ;
        RECT 42.155 0.4 42.315 0.9 ;
        RECT 42.155 -0.08 42.315 0.56 ;
        RECT 43.445 0.4 43.605 0.9 ;
        RECT 43.445 -0.08 43.605 0.56 ;
        RECT 44.735 0.4 44.895 0.9 ;
        RECT 44.735 -0.08 44.895 0.56 ;
        RECT 38.285 0.74 38.7 0.9 ;
        RECT 38.54 0.4 38.7 0.9 ;
        RECT 38.54 -0.08 38.7 0.56 ;
        RECT 35.505 0.74 35.955 0.9 ;
        RECT 35.795 0.4 35.955 0.9 ;
        RECT 35.795 -0.08 35.955 0.56 ;
        RECT 8.385 0.4 8.545 0.9 ;
        RECT 8.385 -0.08 8.545 0.56 ;
        RECT 7.045 0.74 7.46 0.9 ;
        RECT 7.3 0.4 7.46 0.9 ;
        RECT 7.3 -0.08 7.46 0.56 ;
        RECT 7.205 0.585 7.3 0.74 ;
        RECT 35.665 0.585 35.795 0.74 ;
        RECT 38.445 0.585 38.54 0.74 ;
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
      RECT 23.305 0.5 23.465 0.76 ;
      RECT 23.815 0.5 23.975 0.76 ;
      RECT 26.205 0.5 26.365 0.76 ;
      RECT 27.005 0.5 27.165 0.76 ;
      RECT 29.615 0.6 29.775 0.86 ;
      RECT 30.625 0.585 30.785 0.845 ;
      RECT 31.985 0.585 32.145 0.845 ;
      RECT 36.895 0.585 37.055 0.845 ;
      RECT 38.995 0.585 39.155 0.845 ;
      RECT 40.285 0.585 40.445 0.845 ;
      RECT 41.575 0.585 41.735 0.845 ;
      RECT 42.865 0.585 43.025 0.845 ;
      RECT 44.155 0.585 44.315 0.845 ;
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
      RECT 23.305 2.99 23.465 3.25 ;
      RECT 23.815 2.27 23.975 3.21 ;
      RECT 26.205 3.02 26.365 3.28 ;
      RECT 26.96 3.02 27.12 3.28 ;
      RECT 27.475 3.02 27.635 3.28 ;
      RECT 30.625 2.27 30.785 3.21 ;
      RECT 31.985 2.27 32.145 3.21 ;
      RECT 32.7 2.27 32.86 3.21 ;
      RECT 34.02 2.27 34.18 3.21 ;
      RECT 34.73 2.27 34.89 3.21 ;
      RECT 35.44 2.27 35.6 3.21 ;
      RECT 36.15 2.27 36.31 3.21 ;
      RECT 36.895 2.27 37.055 3.21 ;
      RECT 38.285 2.27 38.445 3.21 ;
      RECT 38.995 2.27 39.155 3.21 ;
      RECT 40.285 2.27 40.445 3.21 ;
      RECT 41.575 2.27 41.735 3.21 ;
      RECT 42.865 2.27 43.025 3.21 ;
      RECT 44.155 2.27 44.315 3.21 ;
      RECT 26.205 2.78 26.365 3.28 ;
      RECT 25.99 2.78 26.365 2.94 ;
      RECT 25.735 2.78 26.15 2.94 ;
      RECT 25.395 2.78 25.895 2.94 ;
      RECT 25.395 2.44 25.555 2.94 ;
      RECT 25.395 2.1 25.555 2.6 ;
      RECT 25.395 1.76 25.555 2.26 ;
      RECT 25.395 1.42 25.555 1.92 ;
      RECT 25.395 1.08 25.555 1.58 ;
      RECT 25.395 0.74 25.555 1.24 ;
      RECT 25.395 0.4 25.555 0.9 ;
      RECT 25.395 0.4 25.895 0.56 ;
      RECT 25.735 0.4 26.15 0.56 ;
      RECT 25.99 0.4 26.365 0.56 ;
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
      RECT 43.955 0.74 44.315 0.9 ;
      RECT 43.955 0.74 44.115 1.24 ;
      RECT 43.7 1.08 44.115 1.24 ;
      RECT 43.7 1.08 43.86 1.58 ;
      RECT 43.445 1.42 43.86 1.58 ;
      RECT 43.395 1.42 43.655 1.58 ;
      RECT 43.955 2.44 44.315 2.6 ;
      RECT 43.955 2.1 44.115 2.6 ;
      RECT 43.955 1.76 44.115 2.26 ;
      RECT 43.955 1.42 44.115 1.92 ;
      RECT 43.7 1.42 44.115 1.58 ;
      RECT 42.665 0.74 43.025 0.9 ;
      RECT 42.665 0.74 42.825 1.24 ;
      RECT 42.41 1.08 42.825 1.24 ;
      RECT 42.41 1.08 42.57 1.58 ;
      RECT 42.155 1.42 42.57 1.58 ;
      RECT 42.105 1.42 42.365 1.58 ;
      RECT 42.665 2.44 43.025 2.6 ;
      RECT 42.665 2.1 42.825 2.6 ;
      RECT 42.665 1.76 42.825 2.26 ;
      RECT 42.665 1.42 42.825 1.92 ;
      RECT 42.41 1.42 42.825 1.58 ;
      RECT 41.375 0.74 41.735 0.9 ;
      RECT 41.375 0.74 41.535 1.24 ;
      RECT 41.12 1.08 41.535 1.24 ;
      RECT 41.12 1.08 41.28 1.58 ;
      RECT 40.865 1.42 41.28 1.58 ;
      RECT 40.815 1.42 41.075 1.58 ;
      RECT 41.375 2.44 41.735 2.6 ;
      RECT 41.375 2.1 41.535 2.6 ;
      RECT 41.375 1.76 41.535 2.26 ;
      RECT 41.375 1.42 41.535 1.92 ;
      RECT 41.12 1.42 41.535 1.58 ;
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
      RECT 5.655 0.74 5.985 0.9 ;
      RECT 5.4 0.74 5.815 0.9 ;
      RECT 5.4 0.74 5.56 1.24 ;
      RECT 5.145 1.08 5.56 1.24 ;
      RECT 5.08 1.055 5.37 1.265 ;
    LAYER Metal2 ;
      RECT 5.125 1.015 5.325 1.305 ;
      RECT 5.125 1.06 5.325 1.6 ;
      RECT 5.125 1.4 5.325 1.94 ;
      RECT 4.945 1.74 5.325 1.94 ;
      RECT 4.945 1.74 5.145 2.28 ;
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
      RECT 6.08 2.78 6.375 2.94 ;
      RECT 5.825 2.78 6.24 2.94 ;
      RECT 5.825 2.44 5.985 2.94 ;
      RECT 5.655 2.44 5.985 2.6 ;
      RECT 5.4 2.44 5.815 2.6 ;
      RECT 5.145 2.44 5.56 2.6 ;
      RECT 5.145 2.1 5.305 2.6 ;
      RECT 5.145 1.76 5.305 2.26 ;
      RECT 5.08 1.735 5.37 1.945 ;
    LAYER Metal2 ;
      RECT 5.125 1.695 5.325 1.985 ;
    LAYER Metal1 ;
      RECT 23.305 0.74 23.465 1.24 ;
      RECT 22.985 1.08 23.465 1.24 ;
      RECT 22.985 1.08 23.145 1.58 ;
      RECT 22.655 1.42 23.145 1.58 ;
      RECT 22.325 1.42 22.815 1.58 ;
      RECT 22.275 1.42 22.535 1.58 ;
      RECT 23.305 2.78 23.465 3.28 ;
      RECT 23.305 2.44 23.465 2.94 ;
      RECT 22.985 2.44 23.465 2.6 ;
      RECT 22.985 2.1 23.145 2.6 ;
      RECT 22.985 1.76 23.145 2.26 ;
      RECT 22.985 1.42 23.145 1.92 ;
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
      RECT 23.815 0.74 23.975 1.24 ;
      RECT 23.815 1.08 23.975 1.58 ;
      RECT 23.56 1.42 23.975 1.58 ;
      RECT 23.51 1.42 23.77 1.58 ;
      RECT 23.815 2.1 23.975 2.6 ;
      RECT 23.815 1.76 23.975 2.26 ;
      RECT 23.815 1.42 23.975 1.92 ;
      RECT 24.79 2.1 25.05 2.26 ;
      RECT 24.585 2.1 25 2.26 ;
      RECT 24.37 2.1 24.745 2.26 ;
      RECT 24.115 2.1 24.53 2.26 ;
      RECT 23.815 2.1 24.275 2.26 ;
      RECT 33.955 3.095 34.245 3.305 ;
    LAYER Metal2 ;
      RECT 34 3.055 34.2 3.345 ;
      RECT 33.645 3.1 34.2 3.3 ;
      RECT 33.29 3.1 33.845 3.3 ;
      RECT 32.935 3.1 33.49 3.3 ;
      RECT 32.68 3.1 33.135 3.3 ;
    LAYER Metal1 ;
      RECT 32.635 3.095 32.925 3.305 ;
    LAYER Metal2 ;
      RECT 32.68 3.055 32.88 3.345 ;
    LAYER Metal1 ;
      RECT 35.375 3.095 35.665 3.305 ;
    LAYER Metal2 ;
      RECT 35.42 3.055 35.62 3.345 ;
      RECT 35.065 3.1 35.62 3.3 ;
      RECT 34.71 3.1 35.265 3.3 ;
      RECT 34.355 3.1 34.91 3.3 ;
      RECT 34 3.1 34.555 3.3 ;
    LAYER Metal1 ;
      RECT 36.76 3.12 37.055 3.28 ;
      RECT 36.695 3.095 36.985 3.305 ;
    LAYER Metal2 ;
      RECT 36.74 3.055 36.94 3.345 ;
      RECT 36.485 3.1 36.94 3.3 ;
      RECT 36.13 3.1 36.685 3.3 ;
      RECT 35.775 3.1 36.33 3.3 ;
      RECT 35.485 3.1 35.975 3.3 ;
      RECT 35.42 3.1 35.685 3.3 ;
    LAYER Metal1 ;
      RECT 38.22 3.095 38.51 3.305 ;
    LAYER Metal2 ;
      RECT 38.265 3.055 38.465 3.345 ;
      RECT 37.975 3.1 38.465 3.3 ;
      RECT 37.62 3.1 38.175 3.3 ;
      RECT 37.265 3.1 37.82 3.3 ;
      RECT 37.13 3.1 37.465 3.3 ;
      RECT 36.875 3.1 37.33 3.3 ;
      RECT 36.74 3.1 37.075 3.3 ;
    LAYER Metal1 ;
      RECT 38.93 2.415 39.22 2.625 ;
    LAYER Metal2 ;
      RECT 38.975 2.375 39.175 2.665 ;
      RECT 38.775 2.42 39.175 2.62 ;
      RECT 38.52 2.42 38.975 2.62 ;
      RECT 38.265 2.42 38.72 2.62 ;
      RECT 37.975 2.42 38.465 2.62 ;
      RECT 37.62 2.42 38.175 2.62 ;
      RECT 37.265 2.42 37.82 2.62 ;
      RECT 37.265 2.08 37.465 2.62 ;
      RECT 37.13 2.08 37.465 2.28 ;
      RECT 36.875 2.08 37.33 2.28 ;
      RECT 36.74 2.08 37.075 2.28 ;
      RECT 36.74 1.74 36.94 2.28 ;
      RECT 36.485 1.74 36.94 1.94 ;
      RECT 36.13 1.74 36.685 1.94 ;
      RECT 35.775 1.74 36.33 1.94 ;
    LAYER Metal1 ;
      RECT 35.73 1.735 36.02 1.945 ;
    LAYER Metal2 ;
      RECT 35.775 1.695 35.975 1.985 ;
    LAYER Metal1 ;
      RECT 35.745 1.76 36.005 1.92 ;
      RECT 38.995 0.74 39.155 1.24 ;
      RECT 38.995 1.08 39.155 1.58 ;
      RECT 38.995 1.42 39.155 1.92 ;
      RECT 38.995 1.76 39.155 2.26 ;
      RECT 38.995 2.1 39.155 2.6 ;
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
      RECT 8.335 1.76 8.595 1.92 ;
      RECT 8.32 1.735 8.61 1.945 ;
    LAYER Metal2 ;
      RECT 8.365 1.695 8.565 1.985 ;
      RECT 8.11 1.74 8.565 1.94 ;
      RECT 8.11 1.4 8.31 1.94 ;
      RECT 8.11 1.06 8.31 1.6 ;
      RECT 8.11 0.72 8.31 1.26 ;
      RECT 7.855 0.72 8.31 0.92 ;
    LAYER Metal1 ;
      RECT 7.875 2.1 8.035 2.6 ;
      RECT 7.875 1.76 8.035 2.26 ;
      RECT 7.875 1.76 8.29 1.92 ;
      RECT 8.13 1.76 8.545 1.92 ;
      RECT 26.96 0.74 27.165 0.9 ;
      RECT 26.675 0.74 27.12 0.9 ;
      RECT 26.675 0.74 26.835 1.24 ;
      RECT 26.61 1.055 26.9 1.265 ;
    LAYER Metal2 ;
      RECT 26.655 1.015 26.855 1.305 ;
      RECT 26.44 1.06 26.855 1.26 ;
      RECT 26.185 1.06 26.64 1.26 ;
      RECT 25.97 1.06 26.385 1.26 ;
      RECT 25.715 1.06 26.17 1.26 ;
      RECT 25.715 1.06 25.915 1.6 ;
      RECT 25.375 1.4 25.915 1.6 ;
      RECT 25.035 1.4 25.575 1.6 ;
      RECT 24.82 1.4 25.235 1.6 ;
    LAYER Metal1 ;
      RECT 24.775 1.395 25.065 1.605 ;
    LAYER Metal2 ;
      RECT 24.82 1.355 25.02 1.645 ;
    LAYER Metal1 ;
      RECT 24.585 1.42 25 1.58 ;
      RECT 24.535 1.42 24.795 1.58 ;
      RECT 29.325 0.74 29.775 0.9 ;
      RECT 29.325 0.4 29.485 0.9 ;
      RECT 29.06 0.4 29.485 0.56 ;
      RECT 28.795 0.4 29.22 0.56 ;
      RECT 28.795 0.4 28.955 0.9 ;
      RECT 28.795 0.74 28.955 1.24 ;
      RECT 28.61 1.08 28.955 1.24 ;
      RECT 28.355 1.08 28.77 1.24 ;
      RECT 28.17 1.08 28.515 1.24 ;
      RECT 27.915 1.08 28.33 1.24 ;
      RECT 27.915 0.74 28.075 1.24 ;
      RECT 27.625 0.74 28.075 0.9 ;
      RECT 27.475 0.74 27.785 0.9 ;
      RECT 27.335 0.74 27.635 0.9 ;
      RECT 27.005 0.74 27.495 0.9 ;
      RECT 27.475 3.12 27.785 3.28 ;
      RECT 27.625 3.12 28.075 3.28 ;
      RECT 27.915 2.78 28.075 3.28 ;
      RECT 27.915 2.44 28.075 2.94 ;
      RECT 27.915 2.1 28.075 2.6 ;
      RECT 27.915 1.76 28.075 2.26 ;
      RECT 27.915 1.42 28.075 1.92 ;
      RECT 27.915 1.08 28.075 1.58 ;
      RECT 26.96 3.12 27.165 3.28 ;
      RECT 27.005 3.12 27.495 3.28 ;
      RECT 27.335 3.12 27.635 3.28 ;
      RECT 30.625 0.74 31.075 0.9 ;
      RECT 30.915 0.74 31.075 1.24 ;
      RECT 30.915 1.08 31.33 1.24 ;
      RECT 31.17 1.08 31.33 1.58 ;
      RECT 31.17 1.42 31.465 1.58 ;
      RECT 31.305 1.42 31.72 1.58 ;
      RECT 31.51 1.42 31.77 1.58 ;
      RECT 30.625 2.1 30.785 2.6 ;
      RECT 30.625 1.76 30.785 2.26 ;
      RECT 30.625 1.42 30.785 1.92 ;
      RECT 30.625 1.08 30.785 1.58 ;
      RECT 30.625 1.08 31.075 1.24 ;
      RECT 36.455 1.42 36.715 1.58 ;
      RECT 36.505 1.08 36.665 1.58 ;
      RECT 36.15 1.08 36.665 1.24 ;
      RECT 35.795 1.08 36.31 1.24 ;
      RECT 35.505 1.08 35.955 1.24 ;
      RECT 35.44 1.08 35.665 1.24 ;
      RECT 35.085 1.08 35.6 1.24 ;
      RECT 35.035 1.08 35.295 1.24 ;
      RECT 40.085 0.74 40.445 0.9 ;
      RECT 40.085 0.74 40.245 1.24 ;
      RECT 39.83 1.08 40.245 1.24 ;
      RECT 39.83 1.08 39.99 1.58 ;
      RECT 39.78 1.42 40.04 1.58 ;
      RECT 40.085 2.44 40.445 2.6 ;
      RECT 40.085 2.1 40.245 2.6 ;
      RECT 40.085 1.76 40.245 2.26 ;
      RECT 40.085 1.42 40.245 1.92 ;
      RECT 39.83 1.42 40.245 1.58 ;
      RECT 32.905 1.42 33.165 1.58 ;
      RECT 32.955 1.08 33.115 1.58 ;
      RECT 32.955 1.08 33.47 1.24 ;
      RECT 33.31 1.08 33.825 1.24 ;
      RECT 33.665 1.08 34.18 1.24 ;
      RECT 34.02 1.08 34.535 1.24 ;
      RECT 34.31 1.055 34.6 1.265 ;
    LAYER Metal2 ;
      RECT 34.355 1.015 34.555 1.305 ;
      RECT 34.355 1.06 34.91 1.26 ;
      RECT 34.71 1.06 35.265 1.26 ;
      RECT 35.065 1.06 35.62 1.26 ;
      RECT 35.42 1.06 35.685 1.26 ;
      RECT 35.485 1.06 35.975 1.26 ;
      RECT 35.775 1.06 36.33 1.26 ;
      RECT 36.13 1.06 36.685 1.26 ;
      RECT 36.485 1.06 36.94 1.26 ;
      RECT 36.74 1.06 37.075 1.26 ;
      RECT 36.875 1.06 37.33 1.26 ;
      RECT 37.13 1.06 37.465 1.26 ;
      RECT 37.265 1.06 37.82 1.26 ;
    LAYER Metal1 ;
      RECT 37.575 1.055 37.865 1.265 ;
    LAYER Metal2 ;
      RECT 37.62 1.015 37.82 1.305 ;
    LAYER Metal1 ;
      RECT 37.64 1.08 38.155 1.24 ;
      RECT 37.995 1.08 38.445 1.24 ;
      RECT 38.285 1.08 38.7 1.24 ;
      RECT 38.54 1.08 38.7 1.58 ;
      RECT 38.49 1.42 38.75 1.58 ;
      RECT 18.775 0.74 18.935 1.24 ;
      RECT 18.775 1.08 19.19 1.24 ;
      RECT 19.03 1.08 19.445 1.24 ;
      RECT 19.285 1.08 19.445 1.58 ;
      RECT 19.235 1.42 19.495 1.58 ;
      RECT 18.775 2.1 18.935 2.6 ;
      RECT 18.775 1.76 18.935 2.26 ;
      RECT 18.775 1.42 18.935 1.92 ;
      RECT 18.775 1.08 18.935 1.58 ;
      RECT 26.625 2.44 26.885 2.6 ;
      RECT 26.61 2.415 26.9 2.625 ;
    LAYER Metal2 ;
      RECT 26.655 2.375 26.855 2.665 ;
      RECT 26.655 2.42 26.855 2.96 ;
      RECT 26.44 2.76 26.855 2.96 ;
      RECT 26.44 2.76 26.64 3.3 ;
      RECT 26.185 3.1 26.64 3.3 ;
      RECT 25.97 3.1 26.385 3.3 ;
      RECT 25.715 3.1 26.17 3.3 ;
      RECT 25.375 3.1 25.915 3.3 ;
      RECT 25.035 3.1 25.575 3.3 ;
      RECT 24.82 3.1 25.235 3.3 ;
      RECT 24.565 3.1 25.02 3.3 ;
      RECT 24.35 3.1 24.765 3.3 ;
      RECT 24.095 3.1 24.55 3.3 ;
      RECT 23.795 3.1 24.295 3.3 ;
      RECT 23.54 3.1 23.995 3.3 ;
      RECT 23.285 3.1 23.74 3.3 ;
      RECT 22.965 3.1 23.485 3.3 ;
      RECT 22.635 3.1 23.165 3.3 ;
      RECT 22.305 3.1 22.835 3.3 ;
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
    LAYER Metal1 ;
      RECT 18.71 3.095 19 3.305 ;
    LAYER Metal2 ;
      RECT 18.755 3.055 18.955 3.345 ;
    LAYER Metal1 ;
      RECT 26.625 1.76 26.885 1.92 ;
      RECT 26.675 1.76 27.12 1.92 ;
      RECT 26.96 1.76 27.165 1.92 ;
      RECT 27.005 1.76 27.165 2.26 ;
      RECT 27.005 2.1 27.495 2.26 ;
      RECT 27.335 2.1 27.635 2.26 ;
      RECT 27.475 2.1 27.635 2.6 ;
      RECT 27.425 2.44 27.685 2.6 ;
      RECT 19.8 2.415 20.09 2.625 ;
    LAYER Metal2 ;
      RECT 19.845 2.375 20.045 2.665 ;
      RECT 19.845 2.42 20.3 2.62 ;
      RECT 20.1 2.42 20.555 2.62 ;
      RECT 20.355 2.42 20.81 2.62 ;
      RECT 20.61 2.42 21.055 2.62 ;
      RECT 20.855 2.42 21.345 2.62 ;
      RECT 21.145 2.42 21.635 2.62 ;
      RECT 21.435 2.42 21.925 2.62 ;
      RECT 21.725 2.42 22.215 2.62 ;
      RECT 22.015 2.42 22.505 2.62 ;
      RECT 22.305 2.42 22.835 2.62 ;
      RECT 22.635 2.42 23.165 2.62 ;
      RECT 22.965 2.42 23.485 2.62 ;
      RECT 23.285 2.42 23.74 2.62 ;
      RECT 23.54 2.42 23.995 2.62 ;
      RECT 23.795 2.42 24.295 2.62 ;
      RECT 24.095 2.42 24.55 2.62 ;
      RECT 24.35 2.42 24.765 2.62 ;
      RECT 24.565 2.42 25.02 2.62 ;
      RECT 24.82 2.42 25.235 2.62 ;
      RECT 25.035 2.42 25.575 2.62 ;
      RECT 25.375 2.42 25.915 2.62 ;
      RECT 25.715 2.42 26.17 2.62 ;
      RECT 25.97 2.08 26.17 2.62 ;
      RECT 25.97 2.08 26.385 2.28 ;
      RECT 26.185 1.74 26.385 2.28 ;
      RECT 26.185 1.74 26.64 1.94 ;
      RECT 26.44 1.74 26.855 1.94 ;
    LAYER Metal1 ;
      RECT 26.61 1.735 26.9 1.945 ;
    LAYER Metal2 ;
      RECT 26.655 1.695 26.855 1.985 ;
    LAYER Metal1 ;
      RECT 19.865 0.74 20.025 1.24 ;
      RECT 19.865 1.08 20.025 1.58 ;
      RECT 19.865 1.42 20.025 1.92 ;
      RECT 19.865 1.76 20.025 2.26 ;
      RECT 19.865 2.1 20.025 2.6 ;
      RECT 29.275 1.42 29.535 1.58 ;
      RECT 29.26 1.395 29.55 1.605 ;
    LAYER Metal2 ;
      RECT 29.305 1.355 29.505 1.645 ;
      RECT 29.305 1.4 29.795 1.6 ;
      RECT 29.595 1.4 30.05 1.6 ;
      RECT 29.85 1.4 30.305 1.6 ;
      RECT 30.105 1.4 30.56 1.6 ;
      RECT 30.36 1.4 30.805 1.6 ;
      RECT 30.605 1.4 31.095 1.6 ;
      RECT 30.895 1.4 31.35 1.6 ;
      RECT 31.15 1.4 31.485 1.6 ;
      RECT 31.285 1.4 31.74 1.6 ;
      RECT 31.54 1.4 31.875 1.6 ;
      RECT 31.675 1.4 31.875 1.94 ;
      RECT 31.675 1.74 32.165 1.94 ;
      RECT 31.965 1.74 32.165 2.28 ;
      RECT 31.965 2.08 32.165 2.62 ;
      RECT 31.965 2.42 32.42 2.62 ;
      RECT 32.22 2.42 32.675 2.62 ;
      RECT 32.475 2.42 32.88 2.62 ;
      RECT 32.68 2.42 33.135 2.62 ;
      RECT 32.935 2.42 33.49 2.62 ;
      RECT 33.29 2.42 33.845 2.62 ;
      RECT 33.645 2.42 34.2 2.62 ;
      RECT 34 2.42 34.555 2.62 ;
      RECT 34.355 2.42 34.91 2.62 ;
    LAYER Metal1 ;
      RECT 34.665 2.415 34.955 2.625 ;
    LAYER Metal2 ;
      RECT 34.71 2.375 34.91 2.665 ;
    LAYER Metal1 ;
      RECT 27.285 1.42 27.545 1.58 ;
      RECT 27.27 1.395 27.56 1.605 ;
    LAYER Metal2 ;
      RECT 27.315 1.355 27.515 1.645 ;
      RECT 27.315 1.4 27.655 1.6 ;
      RECT 27.455 1.4 27.805 1.6 ;
      RECT 27.605 1.4 28.095 1.6 ;
      RECT 27.895 1.4 28.35 1.6 ;
      RECT 28.15 1.4 28.535 1.6 ;
      RECT 28.335 1.4 28.79 1.6 ;
      RECT 28.59 1.4 28.975 1.6 ;
      RECT 28.775 1.4 29.24 1.6 ;
      RECT 29.04 1.4 29.505 1.6 ;
    LAYER Metal1 ;
      RECT 36.085 2.415 36.375 2.625 ;
    LAYER Metal2 ;
      RECT 36.13 2.375 36.33 2.665 ;
      RECT 35.775 2.42 36.33 2.62 ;
      RECT 35.485 2.42 35.975 2.62 ;
      RECT 35.42 2.42 35.685 2.62 ;
      RECT 35.065 2.42 35.62 2.62 ;
      RECT 34.71 2.42 35.265 2.62 ;
    LAYER Metal1 ;
      RECT 36.895 0.74 37.055 1.24 ;
      RECT 36.895 1.08 37.055 1.58 ;
      RECT 36.895 1.42 37.055 1.92 ;
      RECT 36.76 1.76 37.055 1.92 ;
      RECT 36.505 1.76 36.92 1.92 ;
      RECT 36.505 1.76 36.665 2.26 ;
      RECT 36.505 2.1 36.665 2.6 ;
      RECT 36.15 2.44 36.665 2.6 ;
      RECT 44.395 1.76 44.655 1.92 ;
      RECT 44.38 1.735 44.67 1.945 ;
    LAYER Metal2 ;
      RECT 44.425 1.695 44.625 1.985 ;
      RECT 44.135 1.74 44.625 1.94 ;
      RECT 43.935 1.74 44.335 1.94 ;
      RECT 43.68 1.74 44.135 1.94 ;
      RECT 43.425 1.74 43.88 1.94 ;
      RECT 43.135 1.74 43.625 1.94 ;
      RECT 42.845 1.74 43.335 1.94 ;
      RECT 42.645 1.74 43.045 1.94 ;
      RECT 42.39 1.74 42.845 1.94 ;
      RECT 42.135 1.74 42.59 1.94 ;
      RECT 41.845 1.74 42.335 1.94 ;
      RECT 41.555 1.74 42.045 1.94 ;
      RECT 41.355 1.74 41.755 1.94 ;
      RECT 41.1 1.74 41.555 1.94 ;
      RECT 40.845 1.74 41.3 1.94 ;
      RECT 40.555 1.74 41.045 1.94 ;
      RECT 40.265 1.74 40.755 1.94 ;
      RECT 40.065 1.74 40.465 1.94 ;
      RECT 39.81 1.74 40.265 1.94 ;
      RECT 39.555 1.74 40.01 1.94 ;
      RECT 39.265 1.74 39.755 1.94 ;
      RECT 38.975 1.74 39.465 1.94 ;
      RECT 38.775 1.74 39.175 1.94 ;
      RECT 38.52 1.74 38.975 1.94 ;
      RECT 38.265 1.74 38.72 1.94 ;
      RECT 37.975 1.74 38.465 1.94 ;
    LAYER Metal1 ;
      RECT 37.93 1.735 38.22 1.945 ;
    LAYER Metal2 ;
      RECT 37.975 1.695 38.175 1.985 ;
    LAYER Metal1 ;
      RECT 37.64 1.76 38.155 1.92 ;
      RECT 37.285 1.76 37.8 1.92 ;
      RECT 37.235 1.76 37.495 1.92 ;
      RECT 31.92 0.715 32.21 0.925 ;
    LAYER Metal2 ;
      RECT 31.965 0.675 32.165 0.965 ;
      RECT 31.965 0.72 32.42 0.92 ;
      RECT 32.22 0.38 32.42 0.92 ;
      RECT 32.22 0.38 32.675 0.58 ;
      RECT 32.475 0.38 32.88 0.58 ;
      RECT 32.68 0.38 33.135 0.58 ;
      RECT 32.935 0.38 33.49 0.58 ;
      RECT 33.29 0.38 33.845 0.58 ;
      RECT 33.645 0.38 34.2 0.58 ;
      RECT 34 0.38 34.555 0.58 ;
      RECT 34.355 0.38 34.91 0.58 ;
      RECT 34.71 0.38 35.265 0.58 ;
      RECT 35.065 0.38 35.62 0.58 ;
      RECT 35.42 0.38 35.685 0.58 ;
      RECT 35.485 0.38 35.975 0.58 ;
      RECT 35.775 0.38 36.33 0.58 ;
      RECT 36.13 0.38 36.685 0.58 ;
      RECT 36.485 0.38 36.94 0.58 ;
      RECT 36.74 0.38 37.075 0.58 ;
      RECT 36.875 0.38 37.33 0.58 ;
      RECT 37.13 0.38 37.465 0.58 ;
      RECT 37.265 0.38 37.82 0.58 ;
      RECT 37.62 0.38 38.175 0.58 ;
      RECT 37.975 0.38 38.465 0.58 ;
      RECT 38.265 0.38 38.72 0.58 ;
      RECT 38.52 0.38 38.975 0.58 ;
      RECT 38.775 0.38 39.175 0.58 ;
      RECT 38.975 0.38 39.465 0.58 ;
      RECT 39.265 0.38 39.465 0.92 ;
      RECT 39.265 0.72 39.755 0.92 ;
      RECT 39.555 0.72 40.01 0.92 ;
      RECT 39.81 0.72 40.265 0.92 ;
      RECT 40.065 0.72 40.465 0.92 ;
      RECT 40.265 0.72 40.465 1.26 ;
      RECT 40.265 1.06 40.465 1.6 ;
      RECT 40.265 1.4 40.465 1.94 ;
    LAYER Metal1 ;
      RECT 31.985 2.1 32.145 2.6 ;
      RECT 31.985 1.76 32.145 2.26 ;
      RECT 31.985 1.42 32.145 1.92 ;
      RECT 31.985 1.08 32.145 1.58 ;
      RECT 31.985 0.74 32.145 1.24 ;
      RECT 33.615 1.76 33.875 1.92 ;
      RECT 33.6 1.735 33.89 1.945 ;
    LAYER Metal2 ;
      RECT 33.645 1.695 33.845 1.985 ;
      RECT 33.645 1.4 33.845 1.94 ;
      RECT 33.645 1.06 33.845 1.6 ;
      RECT 33.645 0.72 33.845 1.26 ;
      RECT 33.645 0.38 33.845 0.92 ;
      RECT 30.105 0.675 30.305 0.965 ;
      RECT 29.85 0.72 30.305 0.92 ;
      RECT 29.595 0.72 30.05 0.92 ;
      RECT 29.305 0.72 29.795 0.92 ;
      RECT 29.04 0.72 29.505 0.92 ;
      RECT 28.775 0.72 29.24 0.92 ;
      RECT 28.59 0.72 28.975 0.92 ;
      RECT 28.59 0.38 28.79 0.92 ;
      RECT 28.335 0.38 28.79 0.58 ;
      RECT 28.15 0.38 28.535 0.58 ;
      RECT 27.895 0.38 28.35 0.58 ;
      RECT 27.605 0.38 28.095 0.58 ;
      RECT 27.455 0.38 27.805 0.58 ;
      RECT 27.315 0.38 27.655 0.58 ;
      RECT 26.985 0.38 27.515 0.58 ;
      RECT 26.94 0.38 27.185 0.58 ;
      RECT 26.655 0.38 27.14 0.58 ;
      RECT 26.44 0.38 26.855 0.58 ;
      RECT 26.185 0.38 26.64 0.58 ;
      RECT 25.97 0.38 26.385 0.58 ;
      RECT 25.715 0.38 26.17 0.58 ;
      RECT 25.375 0.38 25.915 0.58 ;
      RECT 25.035 0.38 25.575 0.58 ;
      RECT 24.82 0.38 25.235 0.58 ;
      RECT 24.565 0.38 25.02 0.58 ;
      RECT 24.35 0.38 24.765 0.58 ;
      RECT 24.095 0.38 24.55 0.58 ;
      RECT 23.795 0.38 24.295 0.58 ;
      RECT 23.54 0.38 23.995 0.58 ;
      RECT 23.285 0.38 23.74 0.58 ;
      RECT 22.965 0.38 23.485 0.58 ;
      RECT 22.635 0.38 23.165 0.58 ;
      RECT 22.305 0.38 22.835 0.58 ;
      RECT 22.015 0.38 22.505 0.58 ;
      RECT 21.725 0.38 22.215 0.58 ;
      RECT 21.435 0.38 21.925 0.58 ;
      RECT 21.145 0.38 21.635 0.58 ;
      RECT 20.855 0.38 21.345 0.58 ;
      RECT 20.61 0.38 21.055 0.58 ;
      RECT 20.355 0.38 20.81 0.58 ;
      RECT 20.355 0.38 20.555 0.92 ;
      RECT 20.355 0.72 20.555 1.26 ;
      RECT 20.1 1.06 20.555 1.26 ;
      RECT 19.845 1.06 20.3 1.26 ;
      RECT 19.555 1.06 20.045 1.26 ;
      RECT 19.265 1.06 19.755 1.26 ;
      RECT 19.01 1.06 19.465 1.26 ;
      RECT 18.755 1.06 19.21 1.26 ;
      RECT 18.465 1.06 18.955 1.26 ;
      RECT 18.175 1.06 18.665 1.26 ;
      RECT 17.92 1.06 18.375 1.26 ;
      RECT 17.665 1.06 18.12 1.26 ;
      RECT 17.375 1.06 17.865 1.26 ;
      RECT 17.085 1.06 17.575 1.26 ;
      RECT 16.83 1.06 17.285 1.26 ;
      RECT 16.575 1.06 17.03 1.26 ;
      RECT 16.285 1.06 16.775 1.26 ;
      RECT 15.995 1.06 16.485 1.26 ;
      RECT 15.74 1.06 16.195 1.26 ;
      RECT 15.485 1.06 15.94 1.26 ;
      RECT 15.195 1.06 15.685 1.26 ;
      RECT 14.905 1.06 15.395 1.26 ;
      RECT 14.65 1.06 15.105 1.26 ;
      RECT 14.395 1.06 14.85 1.26 ;
      RECT 14.105 1.06 14.595 1.26 ;
      RECT 13.815 1.06 14.305 1.26 ;
      RECT 13.56 1.06 14.015 1.26 ;
      RECT 13.305 1.06 13.76 1.26 ;
      RECT 13.015 1.06 13.505 1.26 ;
      RECT 12.725 1.06 13.215 1.26 ;
      RECT 12.47 1.06 12.925 1.26 ;
      RECT 12.215 1.06 12.67 1.26 ;
      RECT 11.925 1.06 12.415 1.26 ;
      RECT 11.635 1.06 12.125 1.26 ;
      RECT 11.38 1.06 11.835 1.26 ;
      RECT 11.125 1.06 11.58 1.26 ;
      RECT 10.835 1.06 11.325 1.26 ;
      RECT 10.545 1.06 11.035 1.26 ;
      RECT 10.29 1.06 10.745 1.26 ;
      RECT 10.035 1.06 10.49 1.26 ;
      RECT 9.745 1.06 10.235 1.26 ;
      RECT 9.455 1.06 9.945 1.26 ;
      RECT 9.455 1.06 9.655 1.6 ;
      RECT 9.455 1.4 9.655 1.94 ;
      RECT 9.2 1.74 9.655 1.94 ;
      RECT 8.945 1.74 9.4 1.94 ;
      RECT 8.945 1.74 9.145 2.28 ;
      RECT 8.945 2.08 9.145 2.62 ;
      RECT 8.655 2.42 9.145 2.62 ;
      RECT 8.365 2.42 8.855 2.62 ;
      RECT 8.11 2.42 8.565 2.62 ;
      RECT 7.855 2.42 8.31 2.62 ;
      RECT 7.565 2.42 8.055 2.62 ;
      RECT 7.28 2.42 7.765 2.62 ;
      RECT 7.025 2.42 7.48 2.62 ;
      RECT 6.74 2.42 7.225 2.62 ;
      RECT 6.74 2.08 6.94 2.62 ;
      RECT 6.74 1.74 6.94 2.28 ;
      RECT 6.74 1.695 6.94 1.985 ;
    LAYER Metal1 ;
      RECT 26.9 1.92 27.005 1.945 ;
      RECT 29.485 0.6 29.615 0.74 ;
      RECT 26.835 0.9 26.9 1.055 ;
      RECT 0.885 1.265 0.935 1.42 ;
      RECT 1.095 1.265 1.145 1.42 ;
      RECT 36.375 2.415 36.505 2.44 ;
      RECT 3.335 2.99 3.43 3.12 ;
      RECT 1.885 2.99 1.98 3.12 ;
      RECT 5.37 1.055 5.4 1.08 ;
      RECT 4.15 2.26 4.21 2.285 ;
      RECT 44.115 2.27 44.155 2.44 ;
      RECT 42.825 2.27 42.865 2.44 ;
      RECT 41.535 2.27 41.575 2.44 ;
      RECT 40.245 2.27 40.285 2.44 ;
    LAYER Metal2 ;
      RECT 8.055 0.92 8.11 0.965 ;
      RECT 4.455 1.355 4.51 1.4 ;
      RECT 8.31 1.695 8.365 1.74 ;
      RECT 32.165 0.675 32.22 0.72 ;
    LAYER Metal1 ;
      RECT 7.875 0.53 8.035 0.845 ;
      RECT 4.21 1.395 4.5 1.71 ;
      RECT 26.61 2.415 26.9 2.73 ;
      RECT 29.26 1.395 29.55 1.71 ;
      RECT 27.27 1.29 27.56 1.605 ;
      RECT 5.4 2.91 5.56 3.25 ;
      RECT 44.38 1.735 44.67 2.05 ;
      RECT 33.6 1.735 33.89 2.05 ;
      RECT 35.73 1.735 36.02 2.05 ;
  END
END usted_tedl_1

END LIBRARY

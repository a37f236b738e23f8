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
        RECT 13.835 1.735 14.18 1.945 ;
        RECT 13.945 1.76 14.205 1.92 ;
        RECT 13.945 1.76 14.29 1.92 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.81 1.395 20.27 1.605 ;
        RECT 19.835 1.08 19.995 1.58 ;
        RECT 19.58 1.08 19.995 1.24 ;
        RECT 19.53 1.08 19.79 1.24 ;
        RECT 20.325 1.42 20.585 1.58 ;
        RECT 20.085 1.42 20.535 1.58 ;
        RECT 19.81 1.24 19.835 1.395 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.295 0.585 15.455 0.845 ;
        RECT 15.295 2.27 15.455 3.21 ;
        RECT 15.025 1.395 15.48 1.605 ;
        RECT 15.295 2.1 15.455 2.6 ;
        RECT 15.295 2.1 15.745 2.26 ;
        RECT 15.585 2.1 16 2.26 ;
        RECT 15.84 2.1 16.215 2.26 ;
        RECT 16.055 2.1 16.47 2.26 ;
        RECT 16.26 2.1 16.52 2.26 ;
        RECT 15.05 1.42 15.21 1.92 ;
        RECT 15.05 1.76 15.21 2.26 ;
        RECT 15.05 2.1 15.455 2.26 ;
        RECT 15.295 0.74 15.455 1.24 ;
        RECT 15.295 1.08 15.455 1.58 ;
    END
  END Q
  PIN ERROR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.8 0.5 36.96 0.76 ;
        RECT 36.8 2.27 36.96 3.21 ;
        RECT 35.805 1.395 36.23 1.605 ;
        RECT 35.78 1.42 36.04 1.58 ;
        RECT 36.8 2.1 36.96 2.6 ;
        RECT 36.515 2.1 36.96 2.26 ;
        RECT 36.3 2.1 36.675 2.26 ;
        RECT 36.045 2.1 36.46 2.26 ;
        RECT 36.045 1.76 36.205 2.26 ;
        RECT 36.045 1.42 36.205 1.92 ;
        RECT 36.515 0.74 36.96 0.9 ;
        RECT 36.515 0.74 36.675 1.24 ;
        RECT 36.3 1.08 36.675 1.24 ;
        RECT 36.045 1.08 36.46 1.24 ;
        RECT 36.045 1.08 36.205 1.58 ;
        RECT 36.205 1.24 36.23 1.395 ;
    END
  END ERROR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 1.465 2.27 1.625 3.21 ;
        RECT 2.755 2.27 2.915 3.21 ;
        RECT 4.045 2.27 4.205 3.21 ;
        RECT 5.335 2.27 5.495 3.21 ;
        RECT 7.27 2.27 7.43 3.21 ;
        RECT 11.6 2.27 11.76 3.21 ;
        RECT 13.605 2.27 13.765 3.21 ;
        RECT 16.055 2.99 16.215 3.25 ;
        RECT 20.085 2.27 20.245 3.21 ;
        RECT 21.175 2.27 21.335 3.21 ;
        RECT 22.265 2.27 22.425 3.21 ;
        RECT 23.355 2.27 23.515 3.21 ;
        RECT 24.445 2.27 24.605 3.21 ;
        RECT 25.535 2.27 25.695 3.21 ;
        RECT 26.625 2.27 26.785 3.21 ;
        RECT 27.715 2.27 27.875 3.21 ;
        RECT 28.805 2.27 28.965 3.21 ;
        RECT 29.895 2.27 30.055 3.21 ;
        RECT 30.985 2.27 31.145 3.21 ;
        RECT 32.075 2.27 32.235 3.21 ;
        RECT 36.045 3.02 36.205 3.28 ;
        RECT 38.575 3.02 38.735 3.28 ;
        RECT 0 3.56 40.32 4 ;
        RECT 0.175 3.12 0.335 3.86 ;
        RECT 1.465 3.12 1.625 3.86 ;
        RECT 2.755 3.12 2.915 3.86 ;
        RECT 4.045 3.12 4.205 3.86 ;
        RECT 5.335 3.12 5.495 3.86 ;
        RECT 7.27 3.12 7.43 3.86 ;
        RECT 11.6 3.12 11.76 3.86 ;
        RECT 13.605 3.12 13.765 3.86 ;
        RECT 16.055 3.12 16.215 3.86 ;
        RECT 20.085 3.12 20.245 3.86 ;
        RECT 21.175 3.12 21.335 3.86 ;
        RECT 22.265 3.12 22.425 3.86 ;
        RECT 23.355 3.12 23.515 3.86 ;
        RECT 24.445 3.12 24.605 3.86 ;
        RECT 25.535 3.12 25.695 3.86 ;
        RECT 26.625 3.12 26.785 3.86 ;
        RECT 27.715 3.12 27.875 3.86 ;
        RECT 28.805 3.12 28.965 3.86 ;
        RECT 29.895 3.12 30.055 3.86 ;
        RECT 30.985 3.12 31.145 3.86 ;
        RECT 32.075 3.12 32.235 3.86 ;
        RECT 36.045 3.12 36.205 3.86 ;
        RECT 38.575 3.12 38.735 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.585 0.335 0.845 ;
        RECT 1.465 0.585 1.625 0.845 ;
        RECT 2.755 0.585 2.915 0.845 ;
        RECT 4.045 0.585 4.205 0.845 ;
        RECT 5.335 0.585 5.495 0.845 ;
        RECT 6.625 0.585 6.785 0.845 ;
        RECT 9.405 0.585 9.565 0.845 ;
        RECT 13.605 0.585 13.765 0.845 ;
        RECT 16.055 0.5 16.215 0.76 ;
        RECT 20.085 0.585 20.245 0.845 ;
        RECT 21.175 0.585 21.335 0.845 ;
        RECT 22.265 0.585 22.425 0.845 ;
        RECT 23.355 0.585 23.515 0.845 ;
        RECT 24.445 0.585 24.605 0.845 ;
        RECT 25.535 0.585 25.695 0.845 ;
        RECT 26.625 0.585 26.785 0.845 ;
        RECT 27.715 0.585 27.875 0.845 ;
        RECT 28.805 0.585 28.965 0.845 ;
        RECT 29.895 0.585 30.055 0.845 ;
        RECT 30.985 0.585 31.145 0.845 ;
        RECT 32.075 0.585 32.235 0.845 ;
        RECT 36.045 0.5 36.205 0.76 ;
        RECT 38.575 0.6 38.735 0.86 ;
        RECT 0 -0.22 40.32 0.22 ;
        RECT 16.055 -0.08 16.215 0.56 ;
        RECT 36.045 -0.08 36.205 0.56 ;
        RECT 0.175 0.4 0.335 0.9 ;
        RECT 0.175 -0.08 0.335 0.56 ;
        RECT 1.465 0.4 1.625 0.9 ;
        RECT 1.465 -0.08 1.625 0.56 ;
        RECT 2.755 0.4 2.915 0.9 ;
        RECT 2.755 -0.08 2.915 0.56 ;
        RECT 4.045 0.4 4.205 0.9 ;
        RECT 4.045 -0.08 4.205 0.56 ;
        RECT 5.335 0.4 5.495 0.9 ;
        RECT 5.335 -0.08 5.495 0.56 ;
        RECT 13.605 0.4 13.765 0.9 ;
        RECT 13.605 -0.08 13.765 0.56 ;
        RECT 20.085 0.4 20.245 0.9 ;
        RECT 20.085 -0.08 20.245 0.56 ;
        RECT 21.175 0.4 21.335 0.9 ;
        RECT 21.175 -0.08 21.335 0.56 ;
        RECT 22.265 0.4 22.425 0.9 ;
        RECT 22.265 -0.08 22.425 0.56 ;
        RECT 23.355 0.4 23.515 0.9 ;
        RECT 23.355 -0.08 23.515 0.56 ;
        RECT 24.445 0.4 24.605 0.9 ;
        RECT 24.445 -0.08 24.605 0.56 ;
        RECT 25.535 0.4 25.695 0.9 ;
        RECT 25.535 -0.08 25.695 0.56 ;
        RECT 26.625 0.4 26.785 0.9 ;
        RECT 26.625 -0.08 26.785 0.56 ;
        RECT 27.715 0.4 27.875 0.9 ;
        RECT 27.715 -0.08 27.875 0.56 ;
        RECT 28.805 0.4 28.965 0.9 ;
        RECT 28.805 -0.08 28.965 0.56 ;
        RECT 29.895 0.4 30.055 0.9 ;
        RECT 29.895 -0.08 30.055 0.56 ;
        RECT 30.985 0.4 31.145 0.9 ;
        RECT 30.985 -0.08 31.145 0.56 ;
        RECT 32.075 0.4 32.235 0.9 ;
        RECT 32.075 -0.08 32.235 0.56 ;
        RECT 38.575 0.4 38.735 0.9 ;
        RECT 38.575 -0.08 38.735 0.56 ;
        RECT 6.425 0.74 6.785 0.9 ;
        RECT 6.425 0.4 6.585 0.9 ;
        RECT 6.425 -0.08 6.585 0.56 ;
        RECT 9.115 0.74 9.565 0.9 ;
        RECT 9.115 0.4 9.275 0.9 ;
        RECT 9.115 -0.08 9.275 0.56 ;
        RECT 6.585 0.585 6.625 0.74 ;
        RECT 9.275 0.585 9.405 0.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.585 0.915 0.845 ;
      RECT 2.045 0.585 2.205 0.845 ;
      RECT 3.335 0.585 3.495 0.845 ;
      RECT 4.625 0.585 4.785 0.845 ;
      RECT 5.915 0.585 6.075 0.845 ;
      RECT 8.015 0.585 8.175 0.845 ;
      RECT 12.925 0.585 13.085 0.845 ;
      RECT 14.285 0.585 14.445 0.845 ;
      RECT 17.235 0.5 17.395 0.76 ;
      RECT 18.38 0.5 18.54 0.76 ;
      RECT 19.07 0.585 19.23 0.845 ;
      RECT 20.665 0.585 20.825 0.845 ;
      RECT 21.755 0.585 21.915 0.845 ;
      RECT 22.845 0.585 23.005 0.845 ;
      RECT 23.935 0.585 24.095 0.845 ;
      RECT 25.025 0.585 25.185 0.845 ;
      RECT 26.115 0.585 26.275 0.845 ;
      RECT 27.205 0.585 27.365 0.845 ;
      RECT 28.295 0.585 28.455 0.845 ;
      RECT 29.385 0.585 29.545 0.845 ;
      RECT 30.475 0.585 30.635 0.845 ;
      RECT 31.565 0.585 31.725 0.845 ;
      RECT 32.655 0.585 32.815 0.845 ;
      RECT 33.67 0.5 33.83 0.76 ;
      RECT 34.425 0.5 34.585 0.76 ;
      RECT 37.315 0.6 37.475 0.86 ;
      RECT 39.835 0.6 39.995 0.86 ;
      RECT 0.755 2.27 0.915 3.21 ;
      RECT 2.045 2.27 2.205 3.21 ;
      RECT 3.335 2.27 3.495 3.21 ;
      RECT 4.625 2.27 4.785 3.21 ;
      RECT 5.915 2.27 6.075 3.21 ;
      RECT 6.625 2.27 6.785 3.21 ;
      RECT 8.015 2.27 8.175 3.21 ;
      RECT 8.76 2.27 8.92 3.21 ;
      RECT 9.47 2.27 9.63 3.21 ;
      RECT 10.18 2.27 10.34 3.21 ;
      RECT 10.89 2.27 11.05 3.21 ;
      RECT 12.21 2.27 12.37 3.21 ;
      RECT 12.925 2.27 13.085 3.21 ;
      RECT 14.285 2.27 14.445 3.21 ;
      RECT 16.845 2.99 17.005 3.25 ;
      RECT 17.66 2.27 17.82 3.21 ;
      RECT 18.38 2.99 18.54 3.25 ;
      RECT 19.07 2.99 19.23 3.25 ;
      RECT 20.665 2.27 20.825 3.21 ;
      RECT 21.755 2.27 21.915 3.21 ;
      RECT 22.845 2.27 23.005 3.21 ;
      RECT 23.935 2.27 24.095 3.21 ;
      RECT 25.025 2.27 25.185 3.21 ;
      RECT 26.115 2.27 26.275 3.21 ;
      RECT 27.205 2.27 27.365 3.21 ;
      RECT 28.295 2.27 28.455 3.21 ;
      RECT 29.385 2.27 29.545 3.21 ;
      RECT 30.475 2.27 30.635 3.21 ;
      RECT 31.565 2.27 31.725 3.21 ;
      RECT 32.655 2.27 32.815 3.21 ;
      RECT 33.67 3.02 33.83 3.28 ;
      RECT 34.425 3.02 34.585 3.28 ;
      RECT 37.695 3.02 37.855 3.28 ;
      RECT 34.425 3.12 34.84 3.28 ;
      RECT 34.68 2.78 34.84 3.28 ;
      RECT 34.68 2.44 34.84 2.94 ;
      RECT 34.68 2.1 34.84 2.6 ;
      RECT 34.68 1.76 34.84 2.26 ;
      RECT 34.68 1.42 34.84 1.92 ;
      RECT 34.68 1.42 35.055 1.58 ;
      RECT 34.895 1.08 35.055 1.58 ;
      RECT 34.895 0.74 35.055 1.24 ;
      RECT 34.68 0.74 35.055 0.9 ;
      RECT 34.68 0.4 34.84 0.9 ;
      RECT 34.425 0.4 34.84 0.56 ;
      RECT 30.475 2.1 30.635 2.6 ;
      RECT 30.475 1.76 30.635 2.26 ;
      RECT 30.475 1.76 30.89 1.92 ;
      RECT 30.73 1.76 31.145 1.92 ;
      RECT 30.935 1.76 31.195 1.92 ;
      RECT 30.475 0.74 30.635 1.24 ;
      RECT 30.475 1.08 30.89 1.24 ;
      RECT 30.73 1.08 30.89 1.58 ;
      RECT 30.73 1.42 30.89 1.92 ;
      RECT 29.385 2.1 29.545 2.6 ;
      RECT 29.385 1.76 29.545 2.26 ;
      RECT 29.385 1.76 29.8 1.92 ;
      RECT 29.64 1.76 30.055 1.92 ;
      RECT 29.845 1.76 30.105 1.92 ;
      RECT 29.385 0.74 29.545 1.24 ;
      RECT 29.385 1.08 29.8 1.24 ;
      RECT 29.64 1.08 29.8 1.58 ;
      RECT 29.64 1.42 29.8 1.92 ;
      RECT 28.295 2.1 28.455 2.6 ;
      RECT 28.295 1.76 28.455 2.26 ;
      RECT 28.295 1.76 28.71 1.92 ;
      RECT 28.55 1.76 28.965 1.92 ;
      RECT 28.755 1.76 29.015 1.92 ;
      RECT 28.295 0.74 28.455 1.24 ;
      RECT 28.295 1.08 28.71 1.24 ;
      RECT 28.55 1.08 28.71 1.58 ;
      RECT 28.55 1.42 28.71 1.92 ;
      RECT 27.205 2.1 27.365 2.6 ;
      RECT 27.205 1.76 27.365 2.26 ;
      RECT 27.205 1.76 27.62 1.92 ;
      RECT 27.46 1.76 27.875 1.92 ;
      RECT 27.665 1.76 27.925 1.92 ;
      RECT 27.205 0.74 27.365 1.24 ;
      RECT 27.205 1.08 27.62 1.24 ;
      RECT 27.46 1.08 27.62 1.58 ;
      RECT 27.46 1.42 27.62 1.92 ;
      RECT 26.115 2.1 26.275 2.6 ;
      RECT 26.115 1.76 26.275 2.26 ;
      RECT 26.115 1.76 26.53 1.92 ;
      RECT 26.37 1.76 26.785 1.92 ;
      RECT 26.575 1.76 26.835 1.92 ;
      RECT 26.115 0.74 26.275 1.24 ;
      RECT 26.115 1.08 26.53 1.24 ;
      RECT 26.37 1.08 26.53 1.58 ;
      RECT 26.37 1.42 26.53 1.92 ;
      RECT 25.025 2.1 25.185 2.6 ;
      RECT 25.025 1.76 25.185 2.26 ;
      RECT 25.025 1.76 25.44 1.92 ;
      RECT 25.28 1.76 25.695 1.92 ;
      RECT 25.485 1.76 25.745 1.92 ;
      RECT 25.025 0.74 25.185 1.24 ;
      RECT 25.025 1.08 25.44 1.24 ;
      RECT 25.28 1.08 25.44 1.58 ;
      RECT 25.28 1.42 25.44 1.92 ;
      RECT 23.935 2.1 24.095 2.6 ;
      RECT 23.935 1.76 24.095 2.26 ;
      RECT 23.935 1.76 24.35 1.92 ;
      RECT 24.19 1.76 24.605 1.92 ;
      RECT 24.395 1.76 24.655 1.92 ;
      RECT 23.935 0.74 24.095 1.24 ;
      RECT 23.935 1.08 24.35 1.24 ;
      RECT 24.19 1.08 24.35 1.58 ;
      RECT 24.19 1.42 24.35 1.92 ;
      RECT 22.845 2.1 23.005 2.6 ;
      RECT 22.845 1.76 23.005 2.26 ;
      RECT 22.845 1.76 23.26 1.92 ;
      RECT 23.1 1.76 23.515 1.92 ;
      RECT 23.305 1.76 23.565 1.92 ;
      RECT 22.845 0.74 23.005 1.24 ;
      RECT 22.845 1.08 23.26 1.24 ;
      RECT 23.1 1.08 23.26 1.58 ;
      RECT 23.1 1.42 23.26 1.92 ;
      RECT 21.755 2.1 21.915 2.6 ;
      RECT 21.755 1.76 21.915 2.26 ;
      RECT 21.755 1.76 22.17 1.92 ;
      RECT 22.01 1.76 22.425 1.92 ;
      RECT 22.215 1.76 22.475 1.92 ;
      RECT 21.755 0.74 21.915 1.24 ;
      RECT 21.755 1.08 22.17 1.24 ;
      RECT 22.01 1.08 22.17 1.58 ;
      RECT 22.01 1.42 22.17 1.92 ;
      RECT 0.755 0.74 1.17 0.9 ;
      RECT 1.01 0.74 1.17 1.24 ;
      RECT 1.01 1.08 1.17 1.58 ;
      RECT 1.01 1.42 1.425 1.58 ;
      RECT 1.265 1.42 1.625 1.58 ;
      RECT 1.415 1.42 1.675 1.58 ;
      RECT 0.755 2.44 1.17 2.6 ;
      RECT 1.01 2.1 1.17 2.6 ;
      RECT 1.01 1.76 1.17 2.26 ;
      RECT 1.01 1.42 1.17 1.92 ;
      RECT 2.045 2.44 2.46 2.6 ;
      RECT 2.3 2.1 2.46 2.6 ;
      RECT 2.3 1.76 2.46 2.26 ;
      RECT 2.25 1.76 2.51 1.92 ;
      RECT 2.045 0.74 2.46 0.9 ;
      RECT 2.3 0.74 2.46 1.24 ;
      RECT 2.3 1.08 2.46 1.58 ;
      RECT 2.25 1.42 2.51 1.58 ;
      RECT 3.335 2.44 3.75 2.6 ;
      RECT 3.59 2.1 3.75 2.6 ;
      RECT 3.59 1.76 3.75 2.26 ;
      RECT 3.54 1.76 3.8 1.92 ;
      RECT 3.335 0.74 3.75 0.9 ;
      RECT 3.59 0.74 3.75 1.24 ;
      RECT 3.59 1.08 3.75 1.58 ;
      RECT 3.54 1.42 3.8 1.58 ;
      RECT 16.845 3.12 17.26 3.28 ;
      RECT 17.1 3.12 17.395 3.28 ;
      RECT 17.185 3.12 17.445 3.28 ;
      RECT 17.05 1.08 17.31 1.24 ;
      RECT 17.1 0.74 17.26 1.24 ;
      RECT 17.1 0.74 17.395 0.9 ;
      RECT 18.815 3.12 19.23 3.28 ;
      RECT 18.75 3.095 19.04 3.305 ;
    LAYER Metal2 ;
      RECT 18.795 3.055 18.995 3.345 ;
      RECT 18.615 3.1 18.995 3.3 ;
      RECT 18.36 3.1 18.815 3.3 ;
      RECT 18.18 3.1 18.56 3.3 ;
      RECT 17.925 3.1 18.38 3.3 ;
      RECT 17.64 3.1 18.125 3.3 ;
      RECT 17.47 3.1 17.84 3.3 ;
      RECT 17.215 3.1 17.67 3.3 ;
    LAYER Metal1 ;
      RECT 17.17 3.095 17.46 3.305 ;
    LAYER Metal2 ;
      RECT 17.215 3.055 17.415 3.345 ;
    LAYER Metal1 ;
      RECT 31.565 2.1 31.725 2.6 ;
      RECT 31.565 1.76 31.725 2.26 ;
      RECT 31.565 1.76 31.98 1.92 ;
      RECT 31.77 1.76 32.03 1.92 ;
      RECT 31.565 0.74 31.725 1.24 ;
      RECT 31.565 1.08 31.98 1.24 ;
      RECT 31.82 1.08 31.98 1.58 ;
      RECT 31.82 1.42 31.98 1.92 ;
      RECT 18.2 0.74 18.54 0.9 ;
      RECT 17.945 0.74 18.36 0.9 ;
      RECT 17.66 0.74 18.105 0.9 ;
      RECT 17.66 0.74 17.82 1.24 ;
      RECT 17.49 1.08 17.82 1.24 ;
      RECT 17.49 1.08 17.65 1.58 ;
      RECT 17.235 1.42 17.65 1.58 ;
      RECT 17.1 1.42 17.395 1.58 ;
      RECT 16.845 1.42 17.26 1.58 ;
      RECT 16.525 1.42 17.005 1.58 ;
      RECT 16.31 1.42 16.685 1.58 ;
      RECT 16.055 1.42 16.47 1.58 ;
      RECT 16.005 1.42 16.265 1.58 ;
      RECT 18.2 3.12 18.54 3.28 ;
      RECT 18.2 2.78 18.36 3.28 ;
      RECT 18.2 2.44 18.36 2.94 ;
      RECT 18.135 2.415 18.425 2.625 ;
    LAYER Metal2 ;
      RECT 18.18 2.375 18.38 2.665 ;
      RECT 17.925 2.42 18.38 2.62 ;
      RECT 17.64 2.42 18.125 2.62 ;
      RECT 17.64 2.08 17.84 2.62 ;
      RECT 17.64 1.74 17.84 2.28 ;
      RECT 17.47 1.74 17.84 1.94 ;
    LAYER Metal1 ;
      RECT 17.425 1.735 17.715 1.945 ;
    LAYER Metal2 ;
      RECT 17.47 1.695 17.67 1.985 ;
    LAYER Metal1 ;
      RECT 17.49 1.42 17.65 1.92 ;
      RECT 20.6 2.415 20.89 2.625 ;
    LAYER Metal2 ;
      RECT 20.645 2.375 20.845 2.665 ;
      RECT 20.355 2.42 20.845 2.62 ;
      RECT 20.065 2.42 20.555 2.62 ;
      RECT 19.815 2.42 20.265 2.62 ;
      RECT 19.56 2.42 20.015 2.62 ;
      RECT 19.56 2.08 19.76 2.62 ;
      RECT 19.305 2.08 19.76 2.28 ;
      RECT 19.05 2.08 19.505 2.28 ;
      RECT 18.795 2.08 19.25 2.28 ;
      RECT 18.795 1.74 18.995 2.28 ;
      RECT 18.615 1.74 18.995 1.94 ;
      RECT 18.36 1.74 18.815 1.94 ;
      RECT 18.18 1.74 18.56 1.94 ;
    LAYER Metal1 ;
      RECT 18.135 1.735 18.425 1.945 ;
    LAYER Metal2 ;
      RECT 18.18 1.695 18.38 1.985 ;
    LAYER Metal1 ;
      RECT 18.15 1.76 18.41 1.92 ;
      RECT 20.665 0.74 20.825 1.24 ;
      RECT 20.665 1.08 21.08 1.24 ;
      RECT 20.92 1.08 21.08 1.58 ;
      RECT 20.92 1.42 21.08 1.92 ;
      RECT 20.665 1.76 21.08 1.92 ;
      RECT 20.665 1.76 20.825 2.26 ;
      RECT 20.665 2.1 20.825 2.6 ;
      RECT 21.125 1.76 21.385 1.92 ;
      RECT 20.92 1.76 21.335 1.92 ;
      RECT 7.88 2.78 8.175 2.94 ;
      RECT 7.815 2.755 8.105 2.965 ;
    LAYER Metal2 ;
      RECT 7.86 2.715 8.06 3.005 ;
      RECT 7.605 2.76 8.06 2.96 ;
      RECT 7.25 2.76 7.805 2.96 ;
      RECT 6.895 2.76 7.45 2.96 ;
      RECT 6.605 2.76 7.095 2.96 ;
    LAYER Metal1 ;
      RECT 6.56 2.755 6.85 2.965 ;
    LAYER Metal2 ;
      RECT 6.605 2.715 6.805 3.005 ;
    LAYER Metal1 ;
      RECT 9.405 3.12 9.63 3.28 ;
      RECT 9.34 3.095 9.63 3.305 ;
    LAYER Metal2 ;
      RECT 9.385 3.055 9.585 3.345 ;
      RECT 9.095 3.1 9.585 3.3 ;
      RECT 8.74 3.1 9.295 3.3 ;
      RECT 8.385 3.1 8.94 3.3 ;
      RECT 8.25 3.1 8.585 3.3 ;
    LAYER Metal1 ;
      RECT 8.205 3.095 8.495 3.305 ;
    LAYER Metal2 ;
      RECT 8.25 3.055 8.45 3.345 ;
    LAYER Metal1 ;
      RECT 8.015 3.12 8.43 3.28 ;
      RECT 10.89 2.1 11.05 2.6 ;
      RECT 10.535 2.1 11.05 2.26 ;
      RECT 10.535 1.76 10.695 2.26 ;
      RECT 10.18 1.76 10.695 1.92 ;
      RECT 9.825 1.76 10.34 1.92 ;
      RECT 9.825 1.76 9.985 2.26 ;
      RECT 9.47 2.1 9.985 2.26 ;
      RECT 9.47 2.1 9.63 2.6 ;
      RECT 11.955 2.44 12.37 2.6 ;
      RECT 11.955 2.1 12.115 2.6 ;
      RECT 11.955 1.76 12.115 2.26 ;
      RECT 11.6 1.76 12.115 1.92 ;
      RECT 11.245 1.76 11.76 1.92 ;
      RECT 11.245 1.76 11.405 2.26 ;
      RECT 11.245 2.1 11.405 2.6 ;
      RECT 11.245 2.44 11.405 2.94 ;
      RECT 10.89 2.78 11.405 2.94 ;
      RECT 5.915 2.1 6.075 2.6 ;
      RECT 5.85 2.075 6.14 2.285 ;
    LAYER Metal2 ;
      RECT 5.895 2.035 6.095 2.325 ;
      RECT 5.895 2.08 6.35 2.28 ;
      RECT 6.15 2.08 6.605 2.28 ;
      RECT 6.405 2.08 6.805 2.28 ;
      RECT 6.605 2.08 7.095 2.28 ;
      RECT 6.895 2.08 7.45 2.28 ;
      RECT 7.25 2.08 7.805 2.28 ;
      RECT 7.605 2.08 8.06 2.28 ;
      RECT 7.86 2.08 8.195 2.28 ;
      RECT 7.995 1.74 8.195 2.28 ;
      RECT 7.995 1.74 8.45 1.94 ;
      RECT 8.25 1.74 8.585 1.94 ;
      RECT 8.385 1.74 8.94 1.94 ;
      RECT 8.74 1.74 9.295 1.94 ;
    LAYER Metal1 ;
      RECT 9.05 1.735 9.34 1.945 ;
    LAYER Metal2 ;
      RECT 9.095 1.695 9.295 1.985 ;
    LAYER Metal1 ;
      RECT 9.065 1.76 9.325 1.92 ;
      RECT 5.915 0.74 6.075 1.24 ;
      RECT 5.915 1.08 6.075 1.58 ;
      RECT 5.915 1.42 6.075 1.92 ;
      RECT 5.915 1.76 6.075 2.26 ;
      RECT 37.315 0.74 37.475 1.24 ;
      RECT 37.055 1.08 37.475 1.24 ;
      RECT 37.055 1.08 37.215 1.58 ;
      RECT 37.005 1.42 37.265 1.58 ;
      RECT 39.545 0.74 39.995 0.9 ;
      RECT 39.28 0.74 39.705 0.9 ;
      RECT 39.215 0.715 39.505 0.925 ;
    LAYER Metal2 ;
      RECT 39.26 0.675 39.46 0.965 ;
      RECT 39.26 0.38 39.46 0.92 ;
      RECT 38.995 0.38 39.46 0.58 ;
      RECT 38.81 0.38 39.195 0.58 ;
      RECT 38.555 0.38 39.01 0.58 ;
      RECT 38.37 0.38 38.755 0.58 ;
      RECT 38.115 0.38 38.57 0.58 ;
      RECT 38.115 0.38 38.315 0.92 ;
    LAYER Metal1 ;
      RECT 38.07 0.715 38.36 0.925 ;
    LAYER Metal2 ;
      RECT 38.115 0.675 38.315 0.965 ;
    LAYER Metal1 ;
      RECT 38.135 0.4 38.295 0.9 ;
      RECT 37.87 0.4 38.295 0.56 ;
      RECT 37.695 0.4 38.03 0.56 ;
      RECT 37.605 0.4 37.855 0.56 ;
      RECT 37.315 0.4 37.765 0.56 ;
      RECT 37.315 0.4 37.475 0.9 ;
      RECT 37.695 3.12 38.03 3.28 ;
      RECT 37.87 3.12 38.295 3.28 ;
      RECT 38.07 3.095 38.36 3.305 ;
    LAYER Metal2 ;
      RECT 38.115 3.055 38.315 3.345 ;
      RECT 38.115 3.1 38.57 3.3 ;
      RECT 38.37 3.1 38.755 3.3 ;
      RECT 38.555 3.1 39.01 3.3 ;
      RECT 38.81 3.1 39.195 3.3 ;
    LAYER Metal1 ;
      RECT 38.95 3.095 39.24 3.305 ;
    LAYER Metal2 ;
      RECT 38.995 3.055 39.195 3.345 ;
    LAYER Metal1 ;
      RECT 39.015 3.12 39.44 3.28 ;
      RECT 39.28 3.12 39.705 3.28 ;
      RECT 39.545 3.12 39.995 3.28 ;
      RECT 39.835 2.78 39.995 3.28 ;
      RECT 39.835 2.44 39.995 2.94 ;
      RECT 39.835 2.1 39.995 2.6 ;
      RECT 39.835 1.76 39.995 2.26 ;
      RECT 39.835 1.42 39.995 1.92 ;
      RECT 39.835 1.08 39.995 1.58 ;
      RECT 39.835 0.74 39.995 1.24 ;
      RECT 33.67 3.12 34.115 3.28 ;
      RECT 33.89 3.095 34.18 3.305 ;
    LAYER Metal2 ;
      RECT 33.935 3.055 34.135 3.345 ;
      RECT 33.935 3.1 34.39 3.3 ;
      RECT 34.19 3.1 34.605 3.3 ;
      RECT 34.405 3.1 34.86 3.3 ;
      RECT 34.66 3.1 35.075 3.3 ;
      RECT 34.875 3.1 35.415 3.3 ;
      RECT 35.215 3.1 35.755 3.3 ;
      RECT 35.555 3.1 36.01 3.3 ;
      RECT 35.81 3.1 36.225 3.3 ;
      RECT 36.025 3.1 36.48 3.3 ;
      RECT 36.28 3.1 36.695 3.3 ;
      RECT 36.495 3.1 36.98 3.3 ;
      RECT 36.78 3.1 37.235 3.3 ;
      RECT 37.035 3.1 37.495 3.3 ;
    LAYER Metal1 ;
      RECT 37.25 3.095 37.54 3.305 ;
    LAYER Metal2 ;
      RECT 37.295 3.055 37.495 3.345 ;
    LAYER Metal1 ;
      RECT 37.315 3.12 37.765 3.28 ;
      RECT 37.605 3.12 37.855 3.28 ;
      RECT 33.67 0.74 33.83 1.24 ;
      RECT 33.67 1.08 33.83 1.58 ;
      RECT 33.67 1.42 33.83 1.92 ;
      RECT 33.67 1.76 33.83 2.26 ;
      RECT 33.42 2.1 33.83 2.26 ;
      RECT 33.42 2.1 33.58 2.6 ;
      RECT 33.42 2.44 33.58 2.94 ;
      RECT 33.42 2.78 33.58 3.28 ;
      RECT 33.42 3.12 33.83 3.28 ;
      RECT 32.655 0.74 33.07 0.9 ;
      RECT 32.91 0.74 33.07 1.24 ;
      RECT 32.91 1.08 33.325 1.24 ;
      RECT 33.1 1.055 33.39 1.265 ;
    LAYER Metal2 ;
      RECT 33.145 1.015 33.345 1.305 ;
      RECT 33.145 1.06 33.6 1.26 ;
      RECT 33.4 1.06 33.85 1.26 ;
      RECT 33.65 1.06 34.135 1.26 ;
      RECT 33.935 1.06 34.39 1.26 ;
      RECT 34.19 1.06 34.605 1.26 ;
      RECT 34.405 1.06 34.86 1.26 ;
      RECT 34.66 1.06 35.075 1.26 ;
      RECT 34.875 1.06 35.415 1.26 ;
      RECT 35.215 0.72 35.415 1.26 ;
      RECT 35.215 0.72 35.755 0.92 ;
      RECT 35.555 0.72 36.01 0.92 ;
      RECT 35.81 0.72 36.225 0.92 ;
      RECT 36.025 0.72 36.48 0.92 ;
      RECT 36.28 0.72 36.695 0.92 ;
      RECT 36.495 0.72 36.98 0.92 ;
      RECT 36.78 0.72 37.235 0.92 ;
      RECT 37.035 0.72 37.495 0.92 ;
      RECT 37.295 0.72 37.785 0.92 ;
      RECT 37.585 0.72 37.875 0.92 ;
      RECT 37.675 0.72 37.875 1.26 ;
      RECT 37.675 1.06 37.875 1.6 ;
      RECT 37.675 1.4 38.05 1.6 ;
      RECT 37.85 1.4 38.315 1.6 ;
    LAYER Metal1 ;
      RECT 38.07 1.395 38.36 1.605 ;
    LAYER Metal2 ;
      RECT 38.115 1.355 38.315 1.645 ;
    LAYER Metal1 ;
      RECT 38.085 1.42 38.345 1.58 ;
      RECT 33.115 1.08 33.375 1.24 ;
      RECT 32.655 2.1 32.815 2.6 ;
      RECT 32.655 1.76 32.815 2.26 ;
      RECT 32.655 1.42 32.815 1.92 ;
      RECT 32.655 1.08 32.815 1.58 ;
      RECT 32.655 1.08 33.07 1.24 ;
      RECT 4.625 2.44 5.04 2.6 ;
      RECT 4.88 2.1 5.04 2.6 ;
      RECT 4.88 1.76 5.04 2.26 ;
      RECT 4.83 1.76 5.09 1.92 ;
      RECT 4.625 0.74 5.04 0.9 ;
      RECT 4.88 0.74 5.04 1.24 ;
      RECT 4.88 1.08 5.04 1.58 ;
      RECT 4.83 1.42 5.09 1.58 ;
      RECT 11.905 1.42 12.165 1.58 ;
      RECT 11.955 1.08 12.115 1.58 ;
      RECT 11.955 0.74 12.115 1.24 ;
      RECT 11.89 0.715 12.18 0.925 ;
    LAYER Metal2 ;
      RECT 11.935 0.675 12.135 0.965 ;
      RECT 11.58 0.72 12.135 0.92 ;
      RECT 11.225 0.72 11.78 0.92 ;
      RECT 10.87 0.72 11.425 0.92 ;
      RECT 10.87 0.38 11.07 0.92 ;
      RECT 10.515 0.38 11.07 0.58 ;
      RECT 10.16 0.38 10.715 0.58 ;
      RECT 9.805 0.38 10.36 0.58 ;
      RECT 9.45 0.38 10.005 0.58 ;
      RECT 9.385 0.38 9.65 0.58 ;
      RECT 9.095 0.38 9.585 0.58 ;
      RECT 8.74 0.38 9.295 0.58 ;
      RECT 8.385 0.38 8.94 0.58 ;
      RECT 8.25 0.38 8.585 0.58 ;
      RECT 7.995 0.38 8.45 0.58 ;
      RECT 7.86 0.38 8.195 0.58 ;
      RECT 7.605 0.38 8.06 0.58 ;
      RECT 7.25 0.38 7.805 0.58 ;
      RECT 6.895 0.38 7.45 0.58 ;
      RECT 6.605 0.38 7.095 0.58 ;
      RECT 6.605 0.38 6.805 0.92 ;
      RECT 6.405 0.72 6.805 0.92 ;
      RECT 6.15 0.72 6.605 0.92 ;
      RECT 5.895 0.72 6.35 0.92 ;
      RECT 5.605 0.72 6.095 0.92 ;
      RECT 5.315 0.72 5.805 0.92 ;
      RECT 5.115 0.72 5.515 0.92 ;
      RECT 4.86 0.72 5.315 0.92 ;
    LAYER Metal1 ;
      RECT 4.815 0.715 5.105 0.925 ;
    LAYER Metal2 ;
      RECT 4.86 0.675 5.06 0.965 ;
    LAYER Metal1 ;
      RECT 9.775 1.08 10.035 1.24 ;
      RECT 9.47 1.08 9.985 1.24 ;
      RECT 9.405 1.08 9.63 1.24 ;
      RECT 9.115 1.08 9.565 1.24 ;
      RECT 8.76 1.08 9.275 1.24 ;
      RECT 8.405 1.08 8.92 1.24 ;
      RECT 8.405 1.08 8.565 1.58 ;
      RECT 8.355 1.42 8.615 1.58 ;
      RECT 13.995 0.74 14.445 0.9 ;
      RECT 13.995 0.74 14.155 1.24 ;
      RECT 13.86 1.08 14.155 1.24 ;
      RECT 13.605 1.08 14.02 1.24 ;
      RECT 13.47 1.08 13.765 1.24 ;
      RECT 13.47 1.08 13.63 1.58 ;
      RECT 13.42 1.42 13.68 1.58 ;
      RECT 14.285 2.1 14.445 2.6 ;
      RECT 14.285 2.1 14.7 2.26 ;
      RECT 14.54 1.76 14.7 2.26 ;
      RECT 14.54 1.42 14.7 1.92 ;
      RECT 14.285 1.42 14.7 1.58 ;
      RECT 14.285 1.08 14.445 1.58 ;
      RECT 13.995 1.08 14.445 1.24 ;
      RECT 17.49 2.44 17.82 2.6 ;
      RECT 17.235 2.44 17.65 2.6 ;
      RECT 17.17 2.415 17.46 2.625 ;
    LAYER Metal2 ;
      RECT 17.215 2.375 17.415 2.665 ;
      RECT 17.08 2.42 17.415 2.62 ;
      RECT 16.825 2.42 17.28 2.62 ;
      RECT 16.505 2.42 17.025 2.62 ;
      RECT 16.29 2.42 16.705 2.62 ;
      RECT 16.035 2.42 16.49 2.62 ;
      RECT 16.035 2.42 16.235 2.96 ;
      RECT 16.035 2.76 16.235 3.3 ;
      RECT 15.82 3.1 16.235 3.3 ;
      RECT 15.565 3.1 16.02 3.3 ;
      RECT 15.275 3.1 15.765 3.3 ;
      RECT 15.03 3.1 15.475 3.3 ;
      RECT 14.775 3.1 15.23 3.3 ;
    LAYER Metal1 ;
      RECT 14.73 3.095 15.02 3.305 ;
    LAYER Metal2 ;
      RECT 14.775 3.055 14.975 3.345 ;
    LAYER Metal1 ;
      RECT 14.54 3.12 14.955 3.28 ;
      RECT 14.285 3.12 14.7 3.28 ;
      RECT 18.815 0.74 19.23 0.9 ;
      RECT 18.815 0.74 18.975 1.24 ;
      RECT 18.75 1.055 19.04 1.265 ;
    LAYER Metal2 ;
      RECT 18.795 1.015 18.995 1.305 ;
      RECT 18.615 1.06 18.995 1.26 ;
      RECT 18.36 1.06 18.815 1.26 ;
      RECT 18.18 1.06 18.56 1.26 ;
      RECT 17.925 1.06 18.38 1.26 ;
      RECT 17.64 1.06 18.125 1.26 ;
      RECT 17.47 1.06 17.84 1.26 ;
      RECT 17.215 1.06 17.67 1.26 ;
      RECT 17.08 1.06 17.415 1.26 ;
      RECT 16.825 1.06 17.28 1.26 ;
      RECT 16.825 1.06 17.025 1.6 ;
      RECT 16.825 1.4 17.025 1.94 ;
      RECT 16.505 1.74 17.025 1.94 ;
      RECT 16.505 1.74 16.705 2.28 ;
      RECT 16.505 2.08 16.705 2.62 ;
    LAYER Metal1 ;
      RECT 7.575 1.42 7.835 1.58 ;
      RECT 7.27 1.42 7.785 1.58 ;
      RECT 6.915 1.42 7.43 1.58 ;
      RECT 6.625 1.42 7.075 1.58 ;
      RECT 6.425 1.42 6.785 1.58 ;
      RECT 6.36 1.395 6.65 1.605 ;
    LAYER Metal2 ;
      RECT 6.405 1.355 6.605 1.645 ;
      RECT 6.15 1.4 6.605 1.6 ;
      RECT 5.895 1.4 6.35 1.6 ;
      RECT 5.605 1.4 6.095 1.6 ;
      RECT 5.315 1.4 5.805 1.6 ;
      RECT 5.315 1.4 5.515 1.94 ;
      RECT 5.115 1.74 5.515 1.94 ;
      RECT 4.86 1.74 5.315 1.94 ;
      RECT 4.86 1.74 5.06 2.28 ;
      RECT 4.86 2.08 5.06 2.62 ;
      RECT 4.605 2.42 5.06 2.62 ;
      RECT 4.315 2.42 4.805 2.62 ;
      RECT 4.025 2.42 4.515 2.62 ;
      RECT 3.825 2.42 4.225 2.62 ;
      RECT 3.57 2.42 4.025 2.62 ;
      RECT 3.315 2.42 3.77 2.62 ;
      RECT 3.025 2.42 3.515 2.62 ;
      RECT 2.735 2.42 3.225 2.62 ;
      RECT 2.535 2.42 2.935 2.62 ;
      RECT 2.28 2.42 2.735 2.62 ;
      RECT 2.025 2.42 2.48 2.62 ;
      RECT 1.735 2.42 2.225 2.62 ;
      RECT 1.445 2.42 1.935 2.62 ;
      RECT 1.245 2.42 1.645 2.62 ;
      RECT 0.99 2.42 1.445 2.62 ;
      RECT 0.735 2.42 1.19 2.62 ;
      RECT 0.445 2.42 0.935 2.62 ;
      RECT 0.445 2.08 0.645 2.62 ;
      RECT 0.155 2.08 0.645 2.28 ;
      RECT 0.155 1.74 0.355 2.28 ;
    LAYER Metal1 ;
      RECT 0.11 1.735 0.4 1.945 ;
    LAYER Metal2 ;
      RECT 0.155 1.695 0.355 1.985 ;
    LAYER Metal1 ;
      RECT 0.125 1.76 0.385 1.92 ;
      RECT 10.84 1.42 11.1 1.58 ;
      RECT 10.825 1.395 11.115 1.605 ;
    LAYER Metal2 ;
      RECT 10.87 1.355 11.07 1.645 ;
      RECT 10.515 1.4 11.07 1.6 ;
      RECT 10.16 1.4 10.715 1.6 ;
      RECT 10.16 1.06 10.36 1.6 ;
      RECT 9.805 1.06 10.36 1.26 ;
      RECT 9.45 1.06 10.005 1.26 ;
      RECT 9.385 1.06 9.65 1.26 ;
      RECT 9.095 1.06 9.585 1.26 ;
      RECT 8.74 1.06 9.295 1.26 ;
      RECT 8.385 1.06 8.94 1.26 ;
      RECT 8.25 1.06 8.585 1.26 ;
      RECT 7.995 1.06 8.45 1.26 ;
      RECT 7.86 1.06 8.195 1.26 ;
      RECT 7.605 1.06 8.06 1.26 ;
      RECT 7.25 1.06 7.805 1.26 ;
      RECT 7.25 1.06 7.45 1.6 ;
    LAYER Metal1 ;
      RECT 7.205 1.395 7.495 1.605 ;
    LAYER Metal2 ;
      RECT 7.25 1.355 7.45 1.645 ;
    LAYER Metal1 ;
      RECT 12.86 0.715 13.15 0.925 ;
    LAYER Metal2 ;
      RECT 12.905 0.675 13.105 0.965 ;
      RECT 12.7 0.72 13.105 0.92 ;
      RECT 12.7 0.72 12.9 1.26 ;
      RECT 12.7 1.06 12.9 1.6 ;
      RECT 12.445 1.4 12.9 1.6 ;
      RECT 12.19 1.4 12.645 1.6 ;
      RECT 11.935 1.4 12.39 1.6 ;
      RECT 11.58 1.4 12.135 1.6 ;
      RECT 11.225 1.4 11.78 1.6 ;
      RECT 10.87 1.4 11.425 1.6 ;
    LAYER Metal1 ;
      RECT 12.72 2.44 13.085 2.6 ;
      RECT 12.72 2.1 12.88 2.6 ;
      RECT 12.72 1.76 12.88 2.26 ;
      RECT 12.655 1.735 12.945 1.945 ;
    LAYER Metal2 ;
      RECT 12.7 1.695 12.9 1.985 ;
      RECT 12.7 1.4 12.9 1.94 ;
    LAYER Metal1 ;
      RECT 10.115 2.415 10.405 2.625 ;
    LAYER Metal2 ;
      RECT 10.16 2.375 10.36 2.665 ;
      RECT 9.805 2.42 10.36 2.62 ;
      RECT 9.45 2.42 10.005 2.62 ;
      RECT 9.385 2.42 9.65 2.62 ;
      RECT 9.095 2.42 9.585 2.62 ;
      RECT 8.74 2.42 9.295 2.62 ;
    LAYER Metal1 ;
      RECT 8.695 2.415 8.985 2.625 ;
    LAYER Metal2 ;
      RECT 8.74 2.375 8.94 2.665 ;
    LAYER Metal1 ;
      RECT 8.015 0.74 8.175 1.24 ;
      RECT 8.015 1.08 8.175 1.58 ;
      RECT 8.015 1.42 8.175 1.92 ;
      RECT 8.015 1.76 8.43 1.92 ;
      RECT 8.27 1.76 8.565 1.92 ;
      RECT 8.405 1.76 8.565 2.26 ;
      RECT 8.405 2.1 8.565 2.6 ;
      RECT 8.405 2.44 8.92 2.6 ;
      RECT 39.23 1.76 39.49 1.92 ;
      RECT 39.28 1.76 39.44 2.26 ;
      RECT 39.28 2.1 39.44 2.6 ;
      RECT 39.215 2.415 39.505 2.625 ;
    LAYER Metal2 ;
      RECT 39.26 2.375 39.46 2.665 ;
      RECT 38.995 2.42 39.46 2.62 ;
      RECT 38.81 2.42 39.195 2.62 ;
      RECT 38.555 2.42 39.01 2.62 ;
      RECT 38.37 2.42 38.755 2.62 ;
      RECT 38.115 2.42 38.57 2.62 ;
      RECT 37.85 2.42 38.315 2.62 ;
      RECT 37.675 2.42 38.05 2.62 ;
      RECT 37.585 2.42 37.875 2.62 ;
      RECT 37.295 2.42 37.785 2.62 ;
      RECT 37.035 2.42 37.495 2.62 ;
      RECT 36.78 2.42 37.235 2.62 ;
      RECT 36.495 2.42 36.98 2.62 ;
      RECT 36.28 2.42 36.695 2.62 ;
      RECT 36.025 2.42 36.48 2.62 ;
      RECT 35.81 2.42 36.225 2.62 ;
      RECT 35.555 2.42 36.01 2.62 ;
      RECT 35.215 2.42 35.755 2.62 ;
      RECT 34.875 2.42 35.415 2.62 ;
      RECT 34.875 2.08 35.075 2.62 ;
      RECT 34.66 2.08 35.075 2.28 ;
      RECT 34.405 2.08 34.86 2.28 ;
      RECT 34.19 2.08 34.605 2.28 ;
      RECT 33.935 2.08 34.39 2.28 ;
      RECT 33.65 2.08 34.135 2.28 ;
      RECT 33.4 2.08 33.85 2.28 ;
      RECT 33.145 2.08 33.6 2.28 ;
      RECT 32.89 2.08 33.345 2.28 ;
      RECT 32.635 2.08 33.09 2.28 ;
      RECT 32.345 2.08 32.835 2.28 ;
      RECT 32.055 2.08 32.545 2.28 ;
      RECT 31.8 2.08 32.255 2.28 ;
      RECT 31.545 2.08 32 2.28 ;
      RECT 31.255 2.08 31.745 2.28 ;
      RECT 30.965 2.08 31.455 2.28 ;
      RECT 30.71 2.08 31.165 2.28 ;
      RECT 30.455 2.08 30.91 2.28 ;
      RECT 30.165 2.08 30.655 2.28 ;
      RECT 29.875 2.08 30.365 2.28 ;
      RECT 29.62 2.08 30.075 2.28 ;
      RECT 29.365 2.08 29.82 2.28 ;
      RECT 29.075 2.08 29.565 2.28 ;
      RECT 28.785 2.08 29.275 2.28 ;
      RECT 28.53 2.08 28.985 2.28 ;
      RECT 28.275 2.08 28.73 2.28 ;
      RECT 27.985 2.08 28.475 2.28 ;
      RECT 27.695 2.08 28.185 2.28 ;
      RECT 27.44 2.08 27.895 2.28 ;
      RECT 27.185 2.08 27.64 2.28 ;
      RECT 26.895 2.08 27.385 2.28 ;
      RECT 26.605 2.08 27.095 2.28 ;
      RECT 26.35 2.08 26.805 2.28 ;
      RECT 26.095 2.08 26.55 2.28 ;
      RECT 25.805 2.08 26.295 2.28 ;
      RECT 25.515 2.08 26.005 2.28 ;
      RECT 25.26 2.08 25.715 2.28 ;
      RECT 25.005 2.08 25.46 2.28 ;
      RECT 24.715 2.08 25.205 2.28 ;
      RECT 24.425 2.08 24.915 2.28 ;
      RECT 24.17 2.08 24.625 2.28 ;
      RECT 23.915 2.08 24.37 2.28 ;
      RECT 23.625 2.08 24.115 2.28 ;
      RECT 23.335 2.08 23.825 2.28 ;
      RECT 23.08 2.08 23.535 2.28 ;
      RECT 22.825 2.08 23.28 2.28 ;
      RECT 22.535 2.08 23.025 2.28 ;
      RECT 22.245 2.08 22.735 2.28 ;
      RECT 21.99 2.08 22.445 2.28 ;
      RECT 21.735 2.08 22.19 2.28 ;
      RECT 21.445 2.08 21.935 2.28 ;
      RECT 21.445 1.74 21.645 2.28 ;
      RECT 21.155 1.74 21.645 1.94 ;
      RECT 20.9 1.74 21.355 1.94 ;
      RECT 20.645 1.74 21.1 1.94 ;
      RECT 20.645 1.4 20.845 1.94 ;
      RECT 20.645 1.06 20.845 1.6 ;
      RECT 20.645 0.72 20.845 1.26 ;
      RECT 20.355 0.72 20.845 0.92 ;
      RECT 20.355 0.38 20.555 0.92 ;
      RECT 20.065 0.38 20.555 0.58 ;
      RECT 19.815 0.38 20.265 0.58 ;
      RECT 19.56 0.38 20.015 0.58 ;
      RECT 19.305 0.38 19.76 0.58 ;
      RECT 19.05 0.38 19.505 0.58 ;
      RECT 18.795 0.38 19.25 0.58 ;
      RECT 18.615 0.38 18.995 0.58 ;
      RECT 18.36 0.38 18.815 0.58 ;
      RECT 18.18 0.38 18.56 0.58 ;
      RECT 17.925 0.38 18.38 0.58 ;
      RECT 17.64 0.38 18.125 0.58 ;
      RECT 17.47 0.38 17.84 0.58 ;
      RECT 17.215 0.38 17.67 0.58 ;
      RECT 17.08 0.38 17.415 0.58 ;
      RECT 16.825 0.38 17.28 0.58 ;
      RECT 16.505 0.38 17.025 0.58 ;
      RECT 16.29 0.38 16.705 0.58 ;
      RECT 16.035 0.38 16.49 0.58 ;
      RECT 15.82 0.38 16.235 0.58 ;
      RECT 15.565 0.38 16.02 0.58 ;
      RECT 15.275 0.38 15.765 0.58 ;
      RECT 15.03 0.38 15.475 0.58 ;
      RECT 14.775 0.38 15.23 0.58 ;
      RECT 14.52 0.38 14.975 0.58 ;
      RECT 14.52 0.38 14.72 0.92 ;
      RECT 14.52 0.72 14.72 1.26 ;
      RECT 14.52 1.06 14.72 1.6 ;
      RECT 14.52 1.4 14.72 1.94 ;
      RECT 14.52 1.74 14.72 2.28 ;
      RECT 14.52 2.08 14.72 2.62 ;
      RECT 14.265 2.42 14.72 2.62 ;
      RECT 13.975 2.42 14.465 2.62 ;
      RECT 13.84 2.42 14.175 2.62 ;
      RECT 13.585 2.42 14.04 2.62 ;
      RECT 13.45 2.42 13.785 2.62 ;
      RECT 13.195 2.42 13.65 2.62 ;
      RECT 12.905 2.42 13.395 2.62 ;
      RECT 12.7 2.42 13.105 2.62 ;
      RECT 12.445 2.42 12.9 2.62 ;
      RECT 12.19 2.42 12.645 2.62 ;
      RECT 11.935 2.42 12.39 2.62 ;
      RECT 11.58 2.42 12.135 2.62 ;
      RECT 11.225 2.42 11.78 2.62 ;
      RECT 10.87 2.42 11.425 2.62 ;
      RECT 10.515 2.42 11.07 2.62 ;
      RECT 10.16 2.42 10.715 2.62 ;
    LAYER Metal1 ;
      RECT 37.555 2.44 37.815 2.6 ;
      RECT 37.54 2.415 37.83 2.625 ;
    LAYER Metal2 ;
      RECT 37.585 2.375 37.785 2.665 ;
    LAYER Metal1 ;
      RECT 33.07 1.055 33.1 1.08 ;
      RECT 38.07 0.56 38.135 0.715 ;
      RECT 33.58 3.02 33.67 3.12 ;
      RECT 33.83 3.095 33.89 3.12 ;
      RECT 37.54 3.095 37.695 3.12 ;
      RECT 34.585 0.56 34.68 0.76 ;
      RECT 34.585 3.02 34.68 3.12 ;
      RECT 17.425 1.58 17.49 1.735 ;
      RECT 18.36 2.99 18.38 3.12 ;
      RECT 8.565 2.415 8.695 2.44 ;
      RECT 17.005 3.095 17.17 3.12 ;
      RECT 19.04 3.095 19.07 3.12 ;
      RECT 18.975 0.9 19.04 1.055 ;
      RECT 12.115 2.27 12.21 2.44 ;
      RECT 8.175 3.095 8.205 3.12 ;
      RECT 12.88 2.27 12.925 2.44 ;
      RECT 0.915 2.27 1.01 2.44 ;
      RECT 2.205 2.27 2.3 2.44 ;
      RECT 3.495 2.27 3.59 2.44 ;
      RECT 4.785 0.715 4.815 0.74 ;
      RECT 4.785 2.27 4.88 2.44 ;
    LAYER Metal2 ;
      RECT 12.9 0.92 12.905 0.965 ;
    LAYER Metal1 ;
      RECT 18.135 1.735 18.425 2.05 ;
      RECT 38.07 1.395 38.36 1.71 ;
      RECT 37.54 2.415 37.83 2.73 ;
      RECT 12.925 0.53 13.085 0.845 ;
      RECT 0.11 1.735 0.4 2.05 ;
      RECT 10.825 1.29 11.115 1.605 ;
      RECT 9.05 1.63 9.34 1.945 ;
  END
END usted_tedl_1

END LIBRARY

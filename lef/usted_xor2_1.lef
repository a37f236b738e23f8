VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_xor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.17 1.055 1.655 1.265 ;
        RECT 1.145 1.08 1.405 1.24 ;
        RECT 2.53 1.42 2.79 1.58 ;
        RECT 2.29 1.42 2.74 1.58 ;
        RECT 2 1.42 2.45 1.58 ;
        RECT 1.71 1.42 2.16 1.58 ;
        RECT 1.47 1.42 1.87 1.58 ;
        RECT 1.47 1.08 1.63 1.58 ;
        RECT 1.63 1.265 1.655 1.42 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 1.055 0.36 1.605 ;
        RECT 0.125 1.08 0.385 1.24 ;
        RECT 3.04 1.42 3.3 1.58 ;
        RECT 3.025 1.395 3.315 1.605 ;
        RECT 0.11 2.075 0.4 2.285 ;
        RECT 0.175 1.76 0.335 2.26 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 3.025 1.395 3.315 1.71 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 0.65 2.45 0.91 ;
        RECT 1.71 2.68 1.87 3.28 ;
        RECT 2.555 0.715 3.02 0.925 ;
        RECT 2 0.74 2.45 0.9 ;
        RECT 1.935 0.715 2.225 0.925 ;
        RECT 1.645 2.415 1.935 2.625 ;
        RECT 1.71 2.44 1.87 2.94 ;
        RECT 2.29 0.74 2.74 0.9 ;
        RECT 2.225 0.715 2.29 0.74 ;
        RECT 2.45 0.715 2.555 0.74 ;
        RECT 2.225 0.9 2.29 0.91 ;
        RECT 2.45 0.9 2.555 0.91 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.68 1.355 3.28 ;
        RECT 2.835 2.68 2.995 3.28 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.195 3.12 1.355 3.86 ;
        RECT 2.835 3.12 2.995 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.55 0.335 0.81 ;
        RECT 1.47 0.55 1.63 0.81 ;
        RECT 3.38 0.65 3.54 0.91 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.175 -0.08 0.335 0.56 ;
        RECT 1.47 -0.08 1.63 0.56 ;
        RECT 3.38 0.4 3.54 0.9 ;
        RECT 3.38 -0.08 3.54 0.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.55 0.845 0.81 ;
      RECT 0.175 2.68 0.335 3.28 ;
      RECT 2.29 2.68 2.45 3.28 ;
      RECT 3.38 2.68 3.54 3.28 ;
      RECT 3.38 2.44 3.54 2.94 ;
      RECT 3.38 2.1 3.54 2.6 ;
      RECT 3.09 2.1 3.54 2.26 ;
      RECT 2.835 2.1 3.25 2.26 ;
      RECT 2.58 2.1 2.995 2.26 ;
      RECT 2.29 2.1 2.74 2.26 ;
      RECT 2.29 2.1 2.45 2.6 ;
      RECT 2.29 2.44 2.45 2.94 ;
    LAYER Metal2 ;
      RECT 1.98 0.675 2.18 0.965 ;
      RECT 1.98 0.72 2.18 1.26 ;
      RECT 1.98 1.06 2.18 1.6 ;
      RECT 1.98 1.4 2.18 1.94 ;
      RECT 1.69 1.74 2.18 1.94 ;
      RECT 1.69 1.74 1.89 2.28 ;
      RECT 1.69 2.08 1.89 2.62 ;
      RECT 1.69 2.375 1.89 2.665 ;
    LAYER Metal1 ;
      RECT 0.685 0.74 0.845 1.24 ;
      RECT 0.685 1.08 0.845 1.58 ;
      RECT 0.685 1.42 0.845 1.92 ;
      RECT 0.685 1.76 1.1 1.92 ;
      RECT 0.94 1.76 1.355 1.92 ;
      RECT 1.195 1.76 1.63 1.92 ;
      RECT 1.47 1.76 1.87 1.92 ;
      RECT 1.71 1.76 2.16 1.92 ;
      RECT 1.95 1.76 2.21 1.92 ;
      RECT 0.175 2.78 0.59 2.94 ;
      RECT 0.43 2.78 0.845 2.94 ;
      RECT 0.685 2.44 0.845 2.94 ;
      RECT 0.685 2.1 0.845 2.6 ;
      RECT 0.685 1.76 0.845 2.26 ;
    LAYER Metal2 ;
      RECT 3.07 1.355 3.27 1.645 ;
      RECT 2.815 1.4 3.27 1.6 ;
      RECT 2.56 1.4 3.015 1.6 ;
      RECT 2.56 1.4 2.76 1.94 ;
      RECT 2.56 1.74 2.76 2.28 ;
      RECT 2.56 2.08 2.76 2.62 ;
      RECT 2.27 2.42 2.76 2.62 ;
      RECT 2.27 2.42 2.47 2.96 ;
      RECT 2.27 2.76 2.47 3.3 ;
      RECT 1.98 3.1 2.47 3.3 ;
      RECT 1.69 3.1 2.18 3.3 ;
      RECT 1.45 3.1 1.89 3.3 ;
      RECT 1.175 3.1 1.65 3.3 ;
      RECT 0.92 3.1 1.375 3.3 ;
      RECT 0.665 3.1 1.12 3.3 ;
      RECT 0.41 3.1 0.865 3.3 ;
      RECT 0.41 2.76 0.61 3.3 ;
      RECT 0.41 2.42 0.61 2.96 ;
      RECT 0.41 2.08 0.61 2.62 ;
      RECT 0.155 2.08 0.61 2.28 ;
      RECT 0.155 2.035 0.355 2.325 ;
      RECT 0.355 2.28 0.41 2.325 ;
  END
END usted_xor2_1

END LIBRARY

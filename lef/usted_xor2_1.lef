VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_xor2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.865 1.055 4.075 1.605 ;
        RECT 2.53 1.76 2.79 1.92 ;
        RECT 2.29 1.76 2.74 1.92 ;
        RECT 2 1.76 2.45 1.92 ;
        RECT 1.71 1.76 2.16 1.92 ;
        RECT 1.47 1.76 1.87 1.92 ;
        RECT 1.42 1.76 1.68 1.92 ;
        RECT 3.635 1.42 4.05 1.58 ;
        RECT 3.38 1.42 3.795 1.58 ;
        RECT 3.09 1.42 3.54 1.58 ;
        RECT 2.835 1.42 3.25 1.58 ;
        RECT 2.58 1.42 2.995 1.58 ;
        RECT 2.58 1.42 2.74 1.92 ;
        RECT 2.74 1.58 2.79 1.76 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 1.395 0.36 1.945 ;
        RECT 0.175 1.42 0.59 1.58 ;
        RECT 0.38 1.42 0.64 1.58 ;
        RECT 3.04 1.76 3.3 1.92 ;
        RECT 3.09 1.76 3.25 2.26 ;
        RECT 2.835 2.1 3.25 2.26 ;
        RECT 2.58 2.1 2.995 2.26 ;
        RECT 2.29 2.1 2.74 2.26 ;
        RECT 2 2.1 2.45 2.26 ;
        RECT 1.71 2.1 2.16 2.26 ;
        RECT 1.47 2.1 1.87 2.26 ;
        RECT 1.47 2.1 1.63 2.6 ;
        RECT 1.405 2.415 1.695 2.625 ;
        RECT 0.11 2.415 0.4 2.625 ;
        RECT 0.175 2.1 0.335 2.6 ;
        RECT 0.175 1.76 0.335 2.26 ;
        RECT 3.04 1.92 3.09 2.1 ;
        RECT 1.63 2.26 1.695 2.415 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 0.65 2.45 0.91 ;
        RECT 1.71 3.02 1.87 3.28 ;
        RECT 3.865 2.755 4.075 3.305 ;
        RECT 2.29 0.74 2.74 0.9 ;
        RECT 2.58 0.74 2.995 0.9 ;
        RECT 2.77 0.715 3.06 0.925 ;
        RECT 3.825 2.075 4.115 2.285 ;
        RECT 3.89 2.1 4.05 2.6 ;
        RECT 3.89 2.44 4.05 2.94 ;
        RECT 1.645 3.095 1.935 3.305 ;
        RECT 1.71 2.91 1.87 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 3.02 1.355 3.28 ;
        RECT 2.835 3.02 2.995 3.28 ;
        RECT 0 3.56 4.32 4 ;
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
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.175 -0.08 0.335 0.56 ;
        RECT 1.47 -0.08 1.63 0.56 ;
        RECT 3.38 0.4 3.54 0.9 ;
        RECT 3.38 -0.08 3.54 0.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.55 0.845 0.81 ;
      RECT 0.175 3.02 0.335 3.28 ;
      RECT 2.29 3.02 2.45 3.28 ;
      RECT 3.38 3.02 3.54 3.28 ;
      RECT 3.38 2.78 3.54 3.28 ;
      RECT 3.38 2.44 3.54 2.94 ;
      RECT 3.09 2.44 3.54 2.6 ;
      RECT 2.835 2.44 3.25 2.6 ;
      RECT 2.58 2.44 2.995 2.6 ;
      RECT 2.29 2.44 2.74 2.6 ;
      RECT 2.29 2.44 2.45 2.94 ;
      RECT 2.29 2.78 2.45 3.28 ;
      RECT 0.685 0.74 1.1 0.9 ;
      RECT 0.94 0.74 1.1 1.24 ;
      RECT 0.94 1.08 1.355 1.24 ;
      RECT 1.195 1.08 1.63 1.24 ;
      RECT 1.47 1.08 1.87 1.24 ;
      RECT 1.71 1.08 2.16 1.24 ;
      RECT 2 1.08 2.16 1.58 ;
      RECT 1.95 1.42 2.21 1.58 ;
      RECT 0.175 3.12 0.59 3.28 ;
      RECT 0.43 3.12 0.845 3.28 ;
      RECT 0.685 2.78 0.845 3.28 ;
      RECT 0.685 2.44 0.845 2.94 ;
      RECT 0.685 2.44 1.1 2.6 ;
      RECT 0.94 2.1 1.1 2.6 ;
      RECT 0.94 1.76 1.1 2.26 ;
      RECT 0.94 1.42 1.1 1.92 ;
      RECT 0.94 1.08 1.1 1.58 ;
    LAYER Metal2 ;
      RECT 1.45 2.375 1.65 2.665 ;
      RECT 1.175 2.42 1.65 2.62 ;
      RECT 0.92 2.42 1.375 2.62 ;
      RECT 0.665 2.42 1.12 2.62 ;
      RECT 0.41 2.42 0.865 2.62 ;
      RECT 0.155 2.42 0.61 2.62 ;
      RECT 0.155 2.375 0.355 2.665 ;
      RECT 2.815 0.675 3.015 0.965 ;
      RECT 2.815 0.72 3.27 0.92 ;
      RECT 3.07 0.72 3.56 0.92 ;
      RECT 3.36 0.72 3.56 1.26 ;
      RECT 3.36 1.06 3.56 1.6 ;
      RECT 3.36 1.4 3.56 1.94 ;
      RECT 3.36 1.74 3.56 2.28 ;
      RECT 3.36 2.08 3.815 2.28 ;
      RECT 3.615 2.08 4.07 2.28 ;
      RECT 3.87 2.035 4.07 2.325 ;
      RECT 1.69 3.055 1.89 3.345 ;
      RECT 1.69 3.1 2.18 3.3 ;
      RECT 1.98 3.1 2.47 3.3 ;
      RECT 2.27 3.1 2.76 3.3 ;
      RECT 2.56 3.1 3.015 3.3 ;
      RECT 2.815 3.1 3.27 3.3 ;
      RECT 3.07 3.1 3.56 3.3 ;
      RECT 3.36 2.76 3.56 3.3 ;
      RECT 3.36 2.42 3.56 2.96 ;
      RECT 3.36 2.08 3.56 2.62 ;
    LAYER Metal1 ;
      RECT 1.95 1.24 2 1.42 ;
  END
END usted_xor2_1

END LIBRARY

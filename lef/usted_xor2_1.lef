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
        RECT 2.53 1.42 2.79 1.58 ;
        RECT 2.29 1.42 2.74 1.58 ;
        RECT 2 1.42 2.45 1.58 ;
        RECT 1.71 1.42 2.16 1.58 ;
        RECT 1.47 1.42 1.87 1.58 ;
        RECT 1.195 1.42 1.63 1.58 ;
        RECT 0.94 1.42 1.355 1.58 ;
        RECT 0.89 1.42 1.15 1.58 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.04 1.42 3.3 1.58 ;
        RECT 3.09 1.08 3.25 1.58 ;
        RECT 2.835 1.08 3.25 1.24 ;
        RECT 2.835 0.74 2.995 1.24 ;
        RECT 2.77 0.715 3.06 0.925 ;
        RECT 0.11 1.735 0.4 1.945 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 0.175 1.42 0.59 1.58 ;
        RECT 0.38 1.42 0.64 1.58 ;
        RECT 2.995 0.925 3.06 1.08 ;
        RECT 3.04 1.24 3.09 1.42 ;
        RECT 0.335 1.58 0.4 1.735 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 0.65 2.45 0.91 ;
        RECT 1.71 2.27 1.87 3.21 ;
        RECT 2 0.74 2.45 0.9 ;
        RECT 1.935 0.715 2.225 0.925 ;
        RECT 1.645 2.415 1.935 2.625 ;
        RECT 2.225 0.715 2.29 0.74 ;
        RECT 2.225 0.9 2.29 0.91 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.27 1.355 3.21 ;
        RECT 2.835 2.27 2.995 3.21 ;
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
      RECT 0.175 2.27 0.335 3.21 ;
      RECT 2.29 2.27 2.45 3.21 ;
      RECT 3.38 2.27 3.54 3.21 ;
      RECT 3.38 2.1 3.54 2.6 ;
      RECT 3.38 1.76 3.54 2.26 ;
      RECT 3.09 1.76 3.54 1.92 ;
      RECT 2.835 1.76 3.25 1.92 ;
      RECT 2.58 1.76 2.995 1.92 ;
      RECT 2.29 1.76 2.74 1.92 ;
      RECT 2.29 1.76 2.45 2.26 ;
      RECT 2.29 2.1 2.45 2.6 ;
      RECT 0.175 2.44 0.59 2.6 ;
      RECT 0.43 2.44 0.845 2.6 ;
      RECT 0.685 2.1 0.845 2.6 ;
      RECT 0.685 1.76 0.845 2.26 ;
      RECT 0.685 1.76 1.1 1.92 ;
      RECT 0.94 1.76 1.355 1.92 ;
      RECT 1.195 1.76 1.63 1.92 ;
      RECT 1.47 1.76 1.87 1.92 ;
      RECT 1.66 1.76 1.92 1.92 ;
      RECT 0.62 0.715 0.91 0.925 ;
    LAYER Metal2 ;
      RECT 0.665 0.675 0.865 0.965 ;
      RECT 0.665 0.72 0.865 1.26 ;
      RECT 0.665 1.06 0.865 1.6 ;
      RECT 0.665 1.4 0.865 1.94 ;
      RECT 0.665 1.74 0.865 2.28 ;
    LAYER Metal1 ;
      RECT 0.62 2.075 0.91 2.285 ;
    LAYER Metal2 ;
      RECT 0.665 2.035 0.865 2.325 ;
      RECT 1.98 0.675 2.18 0.965 ;
      RECT 1.69 0.72 2.18 0.92 ;
      RECT 1.69 0.72 1.89 1.26 ;
      RECT 1.69 1.06 1.89 1.6 ;
      RECT 1.69 1.4 1.89 1.94 ;
      RECT 1.69 1.74 1.89 2.28 ;
      RECT 1.69 2.08 1.89 2.62 ;
      RECT 1.69 2.375 1.89 2.665 ;
      RECT 2.815 0.675 3.015 0.965 ;
      RECT 2.56 0.72 3.015 0.92 ;
      RECT 2.56 0.72 2.76 1.26 ;
      RECT 2.56 1.06 2.76 1.6 ;
      RECT 2.27 1.4 2.76 1.6 ;
      RECT 2.27 1.4 2.47 1.94 ;
      RECT 2.27 1.74 2.47 2.28 ;
      RECT 2.27 2.08 2.47 2.62 ;
      RECT 2.27 2.42 2.47 2.96 ;
      RECT 2.27 2.76 2.47 3.3 ;
      RECT 1.98 3.1 2.47 3.3 ;
      RECT 1.69 3.1 2.18 3.3 ;
      RECT 1.45 3.1 1.89 3.3 ;
      RECT 1.175 3.1 1.65 3.3 ;
      RECT 0.92 3.1 1.375 3.3 ;
      RECT 0.665 3.1 1.12 3.3 ;
      RECT 0.41 3.1 0.865 3.3 ;
      RECT 0.155 3.1 0.61 3.3 ;
      RECT 0.155 2.76 0.355 3.3 ;
      RECT 0.155 2.42 0.355 2.96 ;
      RECT 0.155 2.08 0.355 2.62 ;
      RECT 0.155 1.74 0.355 2.28 ;
      RECT 0.155 1.695 0.355 1.985 ;
    LAYER Metal1 ;
      RECT 0.845 1.92 0.91 2.075 ;
      RECT 0.62 2.285 0.685 2.44 ;
    LAYER Metal2 ;
      RECT 2.76 0.92 2.815 0.965 ;
      RECT 1.89 0.92 1.98 0.965 ;
    LAYER Metal1 ;
      RECT 0.685 0.53 0.845 0.81 ;
  END
END usted_xor2_1

END LIBRARY

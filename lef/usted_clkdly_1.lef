VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_clkdly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_clkdly_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 1.395 0.36 1.945 ;
        RECT 0.175 1.42 0.625 1.58 ;
        RECT 0.415 1.42 0.675 1.58 ;
    END
  END CLK
  PIN CLKd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.745 0.585 12.905 0.845 ;
        RECT 12.745 2.27 12.905 3.21 ;
        RECT 12.72 0.715 12.93 1.265 ;
        RECT 12.745 1.08 12.905 1.58 ;
        RECT 12.745 1.42 12.905 1.92 ;
        RECT 12.745 1.76 12.905 2.26 ;
        RECT 12.745 2.1 12.905 2.6 ;
    END
  END CLKd
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 1.265 2.27 1.425 3.21 ;
        RECT 2.355 2.27 2.515 3.21 ;
        RECT 3.445 2.27 3.605 3.21 ;
        RECT 4.535 2.27 4.695 3.21 ;
        RECT 5.625 2.27 5.785 3.21 ;
        RECT 6.715 2.27 6.875 3.21 ;
        RECT 7.805 2.27 7.965 3.21 ;
        RECT 8.895 2.27 9.055 3.21 ;
        RECT 9.985 2.27 10.145 3.21 ;
        RECT 11.075 2.27 11.235 3.21 ;
        RECT 12.165 2.27 12.325 3.21 ;
        RECT 0 3.56 13.44 4 ;
        RECT 0.175 3.12 0.335 3.86 ;
        RECT 1.265 3.12 1.425 3.86 ;
        RECT 2.355 3.12 2.515 3.86 ;
        RECT 3.445 3.12 3.605 3.86 ;
        RECT 4.535 3.12 4.695 3.86 ;
        RECT 5.625 3.12 5.785 3.86 ;
        RECT 6.715 3.12 6.875 3.86 ;
        RECT 7.805 3.12 7.965 3.86 ;
        RECT 8.895 3.12 9.055 3.86 ;
        RECT 9.985 3.12 10.145 3.86 ;
        RECT 11.075 3.12 11.235 3.86 ;
        RECT 12.165 3.12 12.325 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.585 0.335 0.845 ;
        RECT 1.265 0.585 1.425 0.845 ;
        RECT 2.355 0.585 2.515 0.845 ;
        RECT 3.445 0.585 3.605 0.845 ;
        RECT 4.535 0.585 4.695 0.845 ;
        RECT 5.625 0.585 5.785 0.845 ;
        RECT 6.715 0.585 6.875 0.845 ;
        RECT 7.805 0.585 7.965 0.845 ;
        RECT 8.895 0.585 9.055 0.845 ;
        RECT 9.985 0.585 10.145 0.845 ;
        RECT 11.075 0.585 11.235 0.845 ;
        RECT 12.165 0.585 12.325 0.845 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0.175 0.4 0.335 0.9 ;
        RECT 0.175 -0.08 0.335 0.56 ;
        RECT 1.265 0.4 1.425 0.9 ;
        RECT 1.265 -0.08 1.425 0.56 ;
        RECT 2.355 0.4 2.515 0.9 ;
        RECT 2.355 -0.08 2.515 0.56 ;
        RECT 3.445 0.4 3.605 0.9 ;
        RECT 3.445 -0.08 3.605 0.56 ;
        RECT 4.535 0.4 4.695 0.9 ;
        RECT 4.535 -0.08 4.695 0.56 ;
        RECT 5.625 0.4 5.785 0.9 ;
        RECT 5.625 -0.08 5.785 0.56 ;
        RECT 6.715 0.4 6.875 0.9 ;
        RECT 6.715 -0.08 6.875 0.56 ;
        RECT 7.805 0.4 7.965 0.9 ;
        RECT 7.805 -0.08 7.965 0.56 ;
        RECT 8.895 0.4 9.055 0.9 ;
        RECT 8.895 -0.08 9.055 0.56 ;
        RECT 9.985 0.4 10.145 0.9 ;
        RECT 9.985 -0.08 10.145 0.56 ;
        RECT 11.075 0.4 11.235 0.9 ;
        RECT 11.075 -0.08 11.235 0.56 ;
        RECT 12.165 0.4 12.325 0.9 ;
        RECT 12.165 -0.08 12.325 0.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.585 0.915 0.845 ;
      RECT 1.845 0.585 2.005 0.845 ;
      RECT 2.935 0.585 3.095 0.845 ;
      RECT 4.025 0.585 4.185 0.845 ;
      RECT 5.115 0.585 5.275 0.845 ;
      RECT 6.205 0.585 6.365 0.845 ;
      RECT 7.295 0.585 7.455 0.845 ;
      RECT 8.385 0.585 8.545 0.845 ;
      RECT 9.475 0.585 9.635 0.845 ;
      RECT 10.565 0.585 10.725 0.845 ;
      RECT 11.655 0.585 11.815 0.845 ;
      RECT 0.755 2.27 0.915 3.21 ;
      RECT 1.845 2.27 2.005 3.21 ;
      RECT 2.935 2.27 3.095 3.21 ;
      RECT 4.025 2.27 4.185 3.21 ;
      RECT 5.115 2.27 5.275 3.21 ;
      RECT 6.205 2.27 6.365 3.21 ;
      RECT 7.295 2.27 7.455 3.21 ;
      RECT 8.385 2.27 8.545 3.21 ;
      RECT 9.475 2.27 9.635 3.21 ;
      RECT 10.565 2.27 10.725 3.21 ;
      RECT 11.655 2.27 11.815 3.21 ;
      RECT 11.655 0.74 11.815 1.24 ;
      RECT 11.655 1.08 12.07 1.24 ;
      RECT 11.91 1.08 12.325 1.24 ;
      RECT 12.165 1.08 12.325 1.58 ;
      RECT 12.115 1.42 12.375 1.58 ;
      RECT 11.655 2.1 11.815 2.6 ;
      RECT 11.655 1.76 11.815 2.26 ;
      RECT 11.655 1.42 11.815 1.92 ;
      RECT 11.655 1.08 11.815 1.58 ;
      RECT 10.565 0.74 10.725 1.24 ;
      RECT 10.565 1.08 10.98 1.24 ;
      RECT 10.82 1.08 11.235 1.24 ;
      RECT 11.075 1.08 11.235 1.58 ;
      RECT 11.025 1.42 11.285 1.58 ;
      RECT 10.565 2.1 10.725 2.6 ;
      RECT 10.565 1.76 10.725 2.26 ;
      RECT 10.565 1.42 10.725 1.92 ;
      RECT 10.565 1.08 10.725 1.58 ;
      RECT 9.475 0.74 9.635 1.24 ;
      RECT 9.475 1.08 9.89 1.24 ;
      RECT 9.73 1.08 10.145 1.24 ;
      RECT 9.985 1.08 10.145 1.58 ;
      RECT 9.935 1.42 10.195 1.58 ;
      RECT 9.475 2.1 9.635 2.6 ;
      RECT 9.475 1.76 9.635 2.26 ;
      RECT 9.475 1.42 9.635 1.92 ;
      RECT 9.475 1.08 9.635 1.58 ;
      RECT 8.385 0.74 8.545 1.24 ;
      RECT 8.385 1.08 8.8 1.24 ;
      RECT 8.64 1.08 9.055 1.24 ;
      RECT 8.895 1.08 9.055 1.58 ;
      RECT 8.845 1.42 9.105 1.58 ;
      RECT 8.385 2.1 8.545 2.6 ;
      RECT 8.385 1.76 8.545 2.26 ;
      RECT 8.385 1.42 8.545 1.92 ;
      RECT 8.385 1.08 8.545 1.58 ;
      RECT 7.295 0.74 7.455 1.24 ;
      RECT 7.295 1.08 7.71 1.24 ;
      RECT 7.55 1.08 7.965 1.24 ;
      RECT 7.805 1.08 7.965 1.58 ;
      RECT 7.755 1.42 8.015 1.58 ;
      RECT 7.295 2.1 7.455 2.6 ;
      RECT 7.295 1.76 7.455 2.26 ;
      RECT 7.295 1.42 7.455 1.92 ;
      RECT 7.295 1.08 7.455 1.58 ;
      RECT 6.205 0.74 6.365 1.24 ;
      RECT 6.205 1.08 6.62 1.24 ;
      RECT 6.46 1.08 6.875 1.24 ;
      RECT 6.715 1.08 6.875 1.58 ;
      RECT 6.665 1.42 6.925 1.58 ;
      RECT 6.205 2.1 6.365 2.6 ;
      RECT 6.205 1.76 6.365 2.26 ;
      RECT 6.205 1.42 6.365 1.92 ;
      RECT 6.205 1.08 6.365 1.58 ;
      RECT 5.115 0.74 5.275 1.24 ;
      RECT 5.115 1.08 5.53 1.24 ;
      RECT 5.37 1.08 5.785 1.24 ;
      RECT 5.625 1.08 5.785 1.58 ;
      RECT 5.575 1.42 5.835 1.58 ;
      RECT 5.115 2.1 5.275 2.6 ;
      RECT 5.115 1.76 5.275 2.26 ;
      RECT 5.115 1.42 5.275 1.92 ;
      RECT 5.115 1.08 5.275 1.58 ;
      RECT 4.025 0.74 4.185 1.24 ;
      RECT 4.025 1.08 4.44 1.24 ;
      RECT 4.28 1.08 4.695 1.24 ;
      RECT 4.535 1.08 4.695 1.58 ;
      RECT 4.485 1.42 4.745 1.58 ;
      RECT 4.025 2.1 4.185 2.6 ;
      RECT 4.025 1.76 4.185 2.26 ;
      RECT 4.025 1.42 4.185 1.92 ;
      RECT 4.025 1.08 4.185 1.58 ;
      RECT 2.935 0.74 3.095 1.24 ;
      RECT 2.935 1.08 3.35 1.24 ;
      RECT 3.19 1.08 3.605 1.24 ;
      RECT 3.445 1.08 3.605 1.58 ;
      RECT 3.395 1.42 3.655 1.58 ;
      RECT 2.935 2.1 3.095 2.6 ;
      RECT 2.935 1.76 3.095 2.26 ;
      RECT 2.935 1.42 3.095 1.92 ;
      RECT 2.935 1.08 3.095 1.58 ;
      RECT 1.845 0.74 2.005 1.24 ;
      RECT 1.845 1.08 2.26 1.24 ;
      RECT 2.1 1.08 2.515 1.24 ;
      RECT 2.355 1.08 2.515 1.58 ;
      RECT 2.305 1.42 2.565 1.58 ;
      RECT 1.845 2.1 2.005 2.6 ;
      RECT 1.845 1.76 2.005 2.26 ;
      RECT 1.845 1.42 2.005 1.92 ;
      RECT 1.845 1.08 2.005 1.58 ;
      RECT 0.755 0.74 0.915 1.24 ;
      RECT 0.755 1.08 1.17 1.24 ;
      RECT 1.01 1.08 1.425 1.24 ;
      RECT 1.265 1.08 1.425 1.58 ;
      RECT 1.215 1.42 1.475 1.58 ;
      RECT 0.755 2.1 0.915 2.6 ;
      RECT 0.755 1.76 0.915 2.26 ;
      RECT 0.755 1.76 1.17 1.92 ;
      RECT 1.01 1.76 1.425 1.92 ;
      RECT 1.265 1.42 1.425 1.92 ;
  END
END usted_clkdly_1

END LIBRARY

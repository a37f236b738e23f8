VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_nand2_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.42 0.335 1.92 ;
        RECT 0.125 1.42 0.385 1.58 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.42 1.355 1.92 ;
        RECT 1.145 1.42 1.405 1.58 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.55 1.355 1.15 ;
        RECT 0.685 2.27 0.845 3.21 ;
        RECT 0.685 1.42 0.845 1.92 ;
        RECT 0.685 1.08 0.845 1.58 ;
        RECT 0.685 1.08 1.1 1.24 ;
        RECT 0.94 1.08 1.355 1.24 ;
        RECT 0.685 2.1 0.845 2.6 ;
        RECT 0.685 1.76 0.845 2.26 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 1.195 2.27 1.355 3.21 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.175 3.12 0.335 3.86 ;
        RECT 1.195 3.12 1.355 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.55 0.335 1.15 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.175 -0.08 0.335 0.56 ;
    END
  END VSS
END usted_nand2_1

END LIBRARY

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
        RECT 0.15 1.395 0.36 1.945 ;
        RECT 0.125 1.42 0.385 1.58 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.24 1.395 1.45 1.945 ;
        RECT 1.215 1.42 1.475 1.58 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 0.65 1.425 0.91 ;
        RECT 0.72 2.27 0.88 3.21 ;
        RECT 0.695 1.395 0.905 1.945 ;
        RECT 0.72 1.76 0.88 2.26 ;
        RECT 0.72 2.1 0.88 2.6 ;
        RECT 0.975 0.74 1.425 0.9 ;
        RECT 0.72 0.74 1.135 0.9 ;
        RECT 0.72 0.74 0.88 1.24 ;
        RECT 0.72 1.08 0.88 1.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 1.265 2.27 1.425 3.21 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.175 3.12 0.335 3.86 ;
        RECT 1.265 3.12 1.425 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.65 0.335 0.91 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.175 0.4 0.335 0.9 ;
        RECT 0.175 -0.08 0.335 0.56 ;
    END
  END VSS
END usted_nand2_1

END LIBRARY

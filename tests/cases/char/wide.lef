VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO usted_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN usted_inv_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 0.585 0.915 0.845 ;
        RECT 0.755 2.27 0.915 3.21 ;
        RECT 0.73 1.395 0.94 1.945 ;
        RECT 0.755 1.76 0.915 2.26 ;
        RECT 0.755 2.1 0.915 2.6 ;
        RECT 0.755 0.74 0.915 1.24 ;
        RECT 0.755 1.08 0.915 1.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.27 0.335 3.21 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.175 3.12 0.335 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.585 0.335 0.845 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.175 0.4 0.335 0.9 ;
        RECT 0.175 -0.08 0.335 0.56 ;
    END
  END VSS
END usted_inv_1

END LIBRARY

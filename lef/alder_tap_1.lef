VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN alder_tap_1 0 0 ;
  SIZE 0.96 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 0.96 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.33 0.585 2.03 ;
      LAYER Metal2 ;
        RECT 0.13 1.58 0.83 1.78 ;
        RECT 0.38 1.33 0.58 1.58 ;
        RECT 0.38 1.78 0.58 2.03 ;
      LAYER Metal3 ;
        RECT 0 1.58 0.96 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.69 0.585 5.39 ;
      LAYER Metal2 ;
        RECT 0.13 4.94 0.83 5.14 ;
        RECT 0.38 4.69 0.58 4.94 ;
        RECT 0.38 5.14 0.58 5.39 ;
      LAYER Metal3 ;
        RECT 0 4.94 0.96 5.14 ;
    END
  END VNW
END alder_tap_1

END LIBRARY

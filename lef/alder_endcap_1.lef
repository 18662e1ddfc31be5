VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_endcap_1
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  FOREIGN alder_endcap_1 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 2.4 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.17 0.22 0.37 6.1 ;
    END
  END VSS
END alder_endcap_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_dff_1 0 0 ;
  SIZE 4.8 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 3.68 0.58 5.56 ;
        RECT 0.58 4.52 0.965 4.72 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.675 2 3.335 2.2 ;
        RECT 1.555 5.78 2.02 5.98 ;
        RECT 1.82 2.2 2.02 5.78 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 2.375 4.42 4.345 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 4.8 6.94 ;
        RECT 1.23 3.69 1.39 6.5 ;
        RECT 3.7 3.84 3.86 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.23 0.22 1.39 2.95 ;
        RECT 3.7 0.22 3.86 2.95 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 4.8 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 4.8 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.23 2.84 0.43 3.26 ;
      RECT 0.23 3.26 0.43 3.88 ;
      RECT 0.25 2.69 0.41 2.84 ;
      RECT 0.25 3.88 0.41 3.95 ;
      RECT 0.43 3.26 1.6 3.46 ;
      RECT 0.715 1.955 0.925 2.245 ;
      RECT 0.715 4.475 0.925 4.765 ;
      RECT 0.72 1.58 0.92 1.955 ;
      RECT 0.72 4.765 0.92 5.14 ;
      RECT 1.595 5.735 1.805 6.025 ;
      RECT 1.6 1.58 1.8 3.46 ;
      RECT 1.6 5.36 1.8 5.735 ;
      RECT 1.62 1.55 1.78 1.58 ;
      RECT 1.99 2.42 2.19 3.88 ;
      RECT 1.99 4.94 3.11 5.14 ;
      RECT 2.01 3.88 2.17 4.94 ;
      RECT 2.01 5.14 2.17 5.33 ;
      RECT 2.5 2.84 2.7 3.26 ;
      RECT 2.5 3.26 3.955 3.46 ;
      RECT 2.5 3.46 2.7 3.88 ;
      RECT 2.52 2.69 2.68 2.84 ;
      RECT 2.52 3.88 2.68 4.1 ;
      RECT 3.085 1.955 3.295 2.245 ;
      RECT 3.09 1.58 3.29 1.955 ;
      RECT 3.11 4.91 3.27 5.17 ;
      RECT 3.27 4.94 3.29 5.14 ;
      RECT 3.955 3.23 4.115 3.49 ;
      RECT 4.115 3.26 4.135 3.46 ;
      RECT 4.175 2.415 4.465 2.625 ;
      RECT 4.175 4.095 4.465 4.305 ;
      RECT 4.21 2.625 4.37 2.85 ;
      RECT 4.21 3.77 4.37 4.095 ;
      RECT 4.21 4.305 4.37 4.37 ;
  END
END alder_dff_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_div2_1 0 0 ;
  SIZE 7.68 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.605 2 3.46 2.2 ;
        RECT 1.42 5.36 3.46 5.56 ;
        RECT 3.26 2.2 3.46 5.36 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.395 4.1 7.1 4.3 ;
        RECT 7.1 2.42 7.405 2.62 ;
        RECT 7.1 2.62 7.3 4.055 ;
        RECT 7.1 4.055 7.16 4.3 ;
        RECT 7.16 4.055 7.36 4.345 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 7.68 6.94 ;
        RECT 1.09 3.69 1.25 6.5 ;
        RECT 3.27 3.69 3.43 6.5 ;
        RECT 6.67 3.74 6.83 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 1.09 0.22 1.25 2.95 ;
        RECT 3.27 0.22 3.43 2.95 ;
        RECT 6.67 0.22 6.83 2.95 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 7.68 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 7.68 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.23 2.84 0.43 3.26 ;
      RECT 0.23 3.26 1.665 3.46 ;
      RECT 0.23 3.46 0.43 3.88 ;
      RECT 0.25 2.69 0.41 2.84 ;
      RECT 0.25 3.88 0.41 3.95 ;
      RECT 0.645 1.955 0.855 2.245 ;
      RECT 0.645 4.055 0.855 4.345 ;
      RECT 0.65 1.58 0.85 1.955 ;
      RECT 0.65 4.345 0.85 4.72 ;
      RECT 0.815 3.255 1.105 3.26 ;
      RECT 0.815 3.46 1.105 3.465 ;
      RECT 1.46 5.315 1.67 5.605 ;
      RECT 1.465 2 1.665 3.26 ;
      RECT 1.465 5.605 1.665 5.98 ;
      RECT 1.485 1.97 1.645 2 ;
      RECT 1.86 2.42 2.06 4.94 ;
      RECT 1.86 4.94 2.83 5.14 ;
      RECT 2.365 4.055 2.575 4.345 ;
      RECT 2.37 2.42 2.57 3.26 ;
      RECT 2.37 3.26 6.925 3.46 ;
      RECT 2.37 3.46 2.57 4.055 ;
      RECT 2.39 4.345 2.55 4.455 ;
      RECT 2.805 1.955 3.015 2.245 ;
      RECT 2.81 1.58 3.01 1.955 ;
      RECT 2.83 4.91 2.99 5.17 ;
      RECT 2.99 4.94 3.01 5.14 ;
      RECT 4.435 4.055 4.645 4.345 ;
      RECT 4.44 4.345 4.64 4.72 ;
      RECT 5.63 2.42 5.83 3.26 ;
      RECT 5.63 3.46 5.83 4.3 ;
      RECT 6.135 2.375 6.345 2.665 ;
      RECT 6.135 4.055 6.345 4.345 ;
      RECT 6.14 2.665 6.34 3.04 ;
      RECT 6.14 3.68 6.34 4.055 ;
      RECT 6.415 3.23 6.575 3.26 ;
      RECT 6.415 3.46 6.575 3.49 ;
      RECT 6.925 3.23 7.085 3.49 ;
      RECT 7.085 3.26 7.105 3.46 ;
      RECT 7.155 2.375 7.365 2.665 ;
      RECT 7.155 4.055 7.365 4.345 ;
      RECT 7.16 2.665 7.36 3.04 ;
      RECT 7.16 3.68 7.36 4.055 ;
    LAYER Metal2 ;
      RECT 0.605 4.1 2.615 4.3 ;
      RECT 0.86 2.795 1.06 3.88 ;
      RECT 6.14 2 6.34 3.085 ;
    LAYER Metal3 ;
      RECT 0.815 2.84 6.385 3.04 ;
  END
END alder_div2_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_div2_1 0 0 ;
  SIZE 5.28 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.995 2 1.195 3.505 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.995 4.1 4.75 4.3 ;
        RECT 4.55 2.375 4.75 4.1 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 5.28 6.94 ;
        RECT 0.76 3.69 0.92 6.5 ;
        RECT 3.04 3.69 3.2 6.5 ;
        RECT 3.55 3.69 3.71 6.5 ;
        RECT 4.57 3.69 4.73 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.25 0.22 0.41 2.95 ;
        RECT 1.78 0.22 1.94 2.89 ;
        RECT 4.06 0.22 4.22 2.95 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 5.28 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 5.28 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.225 5.315 0.435 5.605 ;
      RECT 0.23 3.26 0.44 3.46 ;
      RECT 0.23 3.68 0.43 5.315 ;
      RECT 0.44 3.255 0.505 3.465 ;
      RECT 0.505 3.23 0.665 3.49 ;
      RECT 0.665 3.255 0.73 3.465 ;
      RECT 0.74 2.42 0.94 3.04 ;
      RECT 0.95 3.255 1.24 3.26 ;
      RECT 0.95 3.26 2.045 3.46 ;
      RECT 0.95 3.46 1.24 3.465 ;
      RECT 1.015 3.23 1.175 3.255 ;
      RECT 1.015 3.465 1.175 3.49 ;
      RECT 1.245 1.115 1.455 1.405 ;
      RECT 1.245 4.055 1.455 4.345 ;
      RECT 1.25 1.405 1.45 3.04 ;
      RECT 1.25 3.68 1.45 4.055 ;
      RECT 1.755 4.055 1.965 4.345 ;
      RECT 1.76 3.68 1.96 4.055 ;
      RECT 2.045 3.23 2.205 3.49 ;
      RECT 2.205 3.26 2.225 3.46 ;
      RECT 2.29 2.42 2.49 3.04 ;
      RECT 2.29 3.68 2.49 4.3 ;
      RECT 2.61 1.575 2.9 1.78 ;
      RECT 2.61 1.78 2.9 1.785 ;
      RECT 2.65 5.315 2.86 5.605 ;
      RECT 2.655 5.605 2.855 5.98 ;
      RECT 2.675 1.55 2.835 1.575 ;
      RECT 2.675 1.785 2.835 1.81 ;
      RECT 2.9 1.58 3.73 1.78 ;
      RECT 3.015 2.375 3.225 2.665 ;
      RECT 3.02 2.665 3.22 3.04 ;
      RECT 3.53 1.78 3.73 3.04 ;
      RECT 3.74 3.255 4.03 3.26 ;
      RECT 3.74 3.26 4.315 3.46 ;
      RECT 3.74 3.46 4.03 3.465 ;
      RECT 3.805 3.23 3.965 3.255 ;
      RECT 3.805 3.465 3.965 3.49 ;
      RECT 4.035 4.055 4.245 4.345 ;
      RECT 4.04 3.68 4.24 4.055 ;
      RECT 4.315 3.23 4.475 3.49 ;
      RECT 4.475 3.26 4.495 3.46 ;
      RECT 4.545 2.375 4.755 2.665 ;
      RECT 4.55 2.665 4.75 3.04 ;
    LAYER Metal2 ;
      RECT 0.185 5.36 3.73 5.56 ;
      RECT 0.485 3.215 0.685 4.52 ;
      RECT 0.485 4.52 1.25 4.72 ;
      RECT 1.25 0.275 1.45 1.405 ;
      RECT 1.25 4.055 1.45 4.765 ;
      RECT 1.76 1.58 2.9 1.78 ;
      RECT 1.76 1.78 1.96 4.345 ;
      RECT 3.02 2.375 3.22 4.765 ;
      RECT 3.53 0.275 3.73 5.36 ;
      RECT 3.73 3.26 4.03 3.46 ;
    LAYER Metal3 ;
      RECT 1.205 0.32 3.775 0.52 ;
      RECT 1.205 4.52 3.265 4.72 ;
  END
END alder_div2_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_div2_1 0 0 ;
  SIZE 9.6 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.875 2 5.38 2.2 ;
        RECT 3.69 5.36 5.38 5.56 ;
        RECT 5.18 2.2 5.38 5.36 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.665 4.1 8.54 4.3 ;
        RECT 8.365 2.42 8.54 2.62 ;
        RECT 8.54 2.375 8.74 4.3 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 9.6 6.94 ;
        RECT 0.25 3.69 0.41 6.5 ;
        RECT 3.36 3.69 3.52 6.5 ;
        RECT 5.54 3.69 5.7 6.5 ;
        RECT 8.94 3.77 9.1 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 1.13 0.22 1.29 2.95 ;
        RECT 3.36 0.22 3.52 2.95 ;
        RECT 5.54 0.22 5.7 2.95 ;
        RECT 8.94 0.22 9.1 2.95 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 9.6 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 9.6 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.225 2.375 0.435 2.665 ;
      RECT 0.23 2.665 0.43 3.04 ;
      RECT 0.665 1.955 0.875 2.245 ;
      RECT 0.67 1.58 0.87 1.955 ;
      RECT 0.67 4.1 0.87 4.52 ;
      RECT 0.67 4.52 2.7 4.72 ;
      RECT 0.69 4.07 0.85 4.1 ;
      RECT 0.86 3.26 1.505 3.46 ;
      RECT 1.11 3.68 1.31 4.3 ;
      RECT 1.505 3.255 1.57 3.465 ;
      RECT 1.57 3.23 1.73 3.49 ;
      RECT 1.73 3.255 1.795 3.465 ;
      RECT 1.985 3.635 2.195 3.925 ;
      RECT 1.99 2.84 2.5 3.04 ;
      RECT 1.99 3.925 2.19 4.3 ;
      RECT 2.01 2.69 2.17 2.84 ;
      RECT 2.5 2.84 2.7 3.26 ;
      RECT 2.5 3.26 3.735 3.46 ;
      RECT 2.5 3.46 2.7 4.52 ;
      RECT 2.52 2.69 2.68 2.84 ;
      RECT 2.915 1.955 3.125 2.245 ;
      RECT 2.915 4.055 3.125 4.345 ;
      RECT 2.92 1.58 3.12 1.955 ;
      RECT 2.92 4.345 3.12 4.72 ;
      RECT 3.73 5.315 3.94 5.605 ;
      RECT 3.735 2 3.935 3.46 ;
      RECT 3.735 5.605 3.935 5.98 ;
      RECT 3.755 1.97 3.915 2 ;
      RECT 4.125 3.635 4.335 3.925 ;
      RECT 4.13 2.42 4.33 3.635 ;
      RECT 4.13 3.925 4.33 4.94 ;
      RECT 4.13 4.94 5.1 5.14 ;
      RECT 4.635 4.055 4.845 4.345 ;
      RECT 4.64 2.42 4.84 3.26 ;
      RECT 4.64 3.26 8.685 3.46 ;
      RECT 4.64 3.46 4.84 4.055 ;
      RECT 4.66 4.345 4.82 4.455 ;
      RECT 5.075 1.955 5.285 2.245 ;
      RECT 5.08 1.58 5.28 1.955 ;
      RECT 5.1 4.91 5.26 5.17 ;
      RECT 5.26 4.94 5.28 5.14 ;
      RECT 6.705 4.055 6.915 4.345 ;
      RECT 6.71 4.345 6.91 4.72 ;
      RECT 7.9 2.42 8.1 3.26 ;
      RECT 7.9 3.46 8.1 4.3 ;
      RECT 8.405 2.375 8.615 2.665 ;
      RECT 8.405 4.055 8.615 4.345 ;
      RECT 8.41 2.665 8.61 3.04 ;
      RECT 8.41 3.68 8.61 4.055 ;
      RECT 8.43 4.345 8.59 4.37 ;
      RECT 8.685 3.23 8.845 3.49 ;
      RECT 8.845 3.26 8.865 3.46 ;
    LAYER Metal2 ;
      RECT 0.23 2.375 0.43 3.46 ;
      RECT 0.625 2 1.75 2.2 ;
      RECT 1.55 2.2 1.75 4.52 ;
      RECT 1.55 4.52 4.64 4.72 ;
      RECT 1.99 2.84 2.19 3.925 ;
      RECT 2.92 4.055 3.12 4.52 ;
      RECT 4.13 2.84 4.33 3.925 ;
      RECT 4.64 4.055 4.84 4.72 ;
    LAYER Metal3 ;
      RECT 0.185 2.42 8.785 2.62 ;
      RECT 1.945 3.68 4.375 3.88 ;
  END
END alder_div2_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_div3w_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_div3w_1 0 0 ;
  SIZE 13.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 1.955 3.94 6.025 ;
    END
  END CLK
  PIN Q1B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.315 2.42 10.66 2.62 ;
        RECT 10.315 4.1 10.66 4.3 ;
        RECT 10.46 2.62 10.66 4.1 ;
    END
  END Q1B
  PIN Q2B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.795 2.42 13.085 2.62 ;
        RECT 12.795 4.1 13.085 4.3 ;
        RECT 12.86 2.62 13.06 4.1 ;
    END
  END Q2B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 13.44 6.94 ;
        RECT 1.04 3.7 1.2 6.5 ;
        RECT 3.51 3.69 3.67 6.5 ;
        RECT 7.4 3.805 7.56 6.5 ;
        RECT 9.14 3.78 9.3 6.5 ;
        RECT 11.11 3.77 11.27 6.5 ;
        RECT 12.35 3.83 12.51 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 1.04 0.22 1.2 2.83 ;
        RECT 3.51 0.22 3.67 2.875 ;
        RECT 5.865 2.375 6.075 2.665 ;
        RECT 5.89 0.22 6.05 2.375 ;
        RECT 5.89 2.665 6.05 2.95 ;
        RECT 9.14 0.22 9.3 2.845 ;
        RECT 11.11 0.22 11.27 2.93 ;
        RECT 12.35 0.22 12.51 2.94 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 13.44 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 13.44 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.225 4.475 0.435 4.765 ;
      RECT 0.23 2.84 0.43 3.88 ;
      RECT 0.25 1.975 0.41 2.84 ;
      RECT 0.25 3.88 0.41 4.475 ;
      RECT 0.25 4.765 0.41 4.78 ;
      RECT 0.62 5.735 0.83 6.025 ;
      RECT 0.625 1.58 0.825 3.26 ;
      RECT 0.625 3.26 2.68 3.46 ;
      RECT 0.625 5.36 0.825 5.735 ;
      RECT 0.645 1.55 0.805 1.58 ;
      RECT 1.59 1.955 1.8 2.245 ;
      RECT 1.59 4.895 1.8 5.185 ;
      RECT 1.595 1.58 1.795 1.955 ;
      RECT 1.595 5.185 1.795 5.56 ;
      RECT 2.165 4.055 2.375 4.345 ;
      RECT 2.17 2.42 2.37 3.26 ;
      RECT 2.17 3.68 2.37 4.055 ;
      RECT 2.19 4.345 2.35 4.64 ;
      RECT 2.675 2.375 2.885 2.665 ;
      RECT 2.68 2.665 2.88 3.04 ;
      RECT 2.68 3.26 2.88 3.88 ;
      RECT 2.7 3.88 2.86 3.95 ;
      RECT 3.085 3.26 3.915 3.46 ;
      RECT 3.105 3.23 3.265 3.255 ;
      RECT 3.105 3.255 3.505 3.26 ;
      RECT 3.105 3.46 3.505 3.465 ;
      RECT 3.105 3.465 3.265 3.49 ;
      RECT 3.915 3.23 4.075 3.49 ;
      RECT 4.075 3.26 4.095 3.46 ;
      RECT 4.295 2.375 4.505 2.665 ;
      RECT 4.3 2.665 4.5 3.04 ;
      RECT 4.3 3.68 5.01 3.88 ;
      RECT 4.32 3.88 4.48 4.03 ;
      RECT 4.805 2.795 5.015 3.085 ;
      RECT 4.81 3.085 5.01 3.68 ;
      RECT 4.83 2.69 4.99 2.795 ;
      RECT 4.83 3.88 4.99 4.045 ;
      RECT 5.335 1.955 5.545 2.245 ;
      RECT 5.34 1.58 5.54 1.955 ;
      RECT 5.34 4.52 5.825 4.72 ;
      RECT 5.36 4.49 5.52 4.52 ;
      RECT 5.36 4.72 5.52 4.75 ;
      RECT 5.825 4.515 6.115 4.725 ;
      RECT 5.87 3.26 7.375 3.46 ;
      RECT 5.87 3.46 6.07 3.88 ;
      RECT 5.89 3.88 6.05 4.045 ;
      RECT 6.62 1.955 6.83 2.245 ;
      RECT 6.62 5.315 6.83 5.605 ;
      RECT 6.625 1.58 6.825 1.955 ;
      RECT 6.625 5.605 6.825 5.98 ;
      RECT 7.375 3.215 7.585 3.505 ;
      RECT 7.38 2.84 7.58 3.215 ;
      RECT 7.4 2.69 7.56 2.84 ;
      RECT 7.885 4.055 7.91 4.345 ;
      RECT 7.89 2.42 7.91 4.055 ;
      RECT 7.91 2.32 8.07 5.06 ;
      RECT 8.07 2.42 8.09 4.055 ;
      RECT 8.07 4.055 8.095 4.345 ;
      RECT 8.5 1.955 8.71 2.245 ;
      RECT 8.5 5.315 8.71 5.605 ;
      RECT 8.505 1.58 8.705 1.955 ;
      RECT 8.505 5.605 8.705 5.98 ;
      RECT 8.525 1.55 8.685 1.58 ;
      RECT 9.48 1.535 9.69 1.825 ;
      RECT 9.48 5.735 9.69 6.025 ;
      RECT 9.485 1.16 9.685 1.535 ;
      RECT 9.485 5.36 9.685 5.735 ;
      RECT 9.845 4.895 10.055 5.185 ;
      RECT 9.85 2.84 10.05 3.88 ;
      RECT 9.87 2.585 10.03 2.84 ;
      RECT 9.87 3.88 10.03 4.895 ;
      RECT 9.87 5.185 10.03 5.43 ;
      RECT 10.355 2.375 10.565 2.665 ;
      RECT 10.355 4.055 10.565 4.345 ;
      RECT 10.38 2.665 10.54 2.85 ;
      RECT 10.38 3.77 10.54 4.055 ;
      RECT 10.38 4.345 10.54 4.37 ;
      RECT 10.72 1.955 10.93 2.245 ;
      RECT 10.725 1.58 10.925 1.955 ;
      RECT 11.45 5.315 11.66 5.605 ;
      RECT 11.455 5.605 11.655 5.98 ;
      RECT 11.815 2.375 12.025 2.665 ;
      RECT 11.82 2.665 12.02 4.72 ;
      RECT 11.84 4.72 12 5.055 ;
      RECT 12.335 3.255 12.605 3.465 ;
      RECT 12.605 3.23 12.765 3.49 ;
      RECT 12.765 3.26 13.06 3.46 ;
      RECT 12.835 2.375 13.045 2.665 ;
      RECT 12.835 4.055 13.045 4.345 ;
      RECT 12.86 2 13.02 2.375 ;
      RECT 12.86 2.665 13.02 2.94 ;
      RECT 12.86 3.83 13.02 4.055 ;
      RECT 12.86 4.345 13.02 5.11 ;
    LAYER Metal2 ;
      RECT 0.23 3.68 0.43 4.765 ;
      RECT 0.58 5.78 1.54 5.98 ;
      RECT 1.595 1.16 1.795 2.245 ;
      RECT 1.595 3.68 1.795 5.185 ;
      RECT 2.17 1.115 2.37 4.345 ;
      RECT 2.68 1.115 2.88 2.665 ;
      RECT 3.26 3.215 3.46 4.345 ;
      RECT 4.3 1.115 4.5 2.665 ;
      RECT 4.81 2.795 5.01 3.88 ;
      RECT 5.34 1.16 5.54 2.245 ;
      RECT 5.87 2.375 6.07 4.765 ;
      RECT 6.625 1.16 6.825 2.245 ;
      RECT 6.625 4.475 6.825 5.605 ;
      RECT 7.38 3.215 7.58 4.3 ;
      RECT 7.89 4.055 8.09 5.14 ;
      RECT 8.505 1.16 8.705 2.245 ;
      RECT 8.505 4.94 8.705 5.605 ;
      RECT 8.705 4.94 10.095 5.14 ;
      RECT 9.44 5.78 10.66 5.98 ;
      RECT 9.485 1.535 9.685 3.085 ;
      RECT 10.68 2 11.82 2.2 ;
      RECT 11.455 3.215 11.655 5.605 ;
      RECT 11.82 2 12.02 2.665 ;
      RECT 12.38 1.115 12.58 3.505 ;
    LAYER Metal3 ;
      RECT 0.185 4.52 6.87 4.72 ;
      RECT 0.58 5.78 9.73 5.98 ;
      RECT 1.55 2 8.75 2.2 ;
      RECT 1.55 4.1 8.135 4.3 ;
      RECT 2.125 1.16 12.625 1.36 ;
      RECT 4.765 2.84 9.73 3.04 ;
      RECT 7.335 3.26 11.7 3.46 ;
  END
END alder_div3w_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO alder_div3w_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN alder_div3w_1 0 0 ;
  SIZE 17.28 BY 6.72 ;
  SYMMETRY X Y ;
  SITE AlderSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.55 5.78 2.02 5.98 ;
        RECT 1.34 1.955 1.54 5.78 ;
        RECT 1.34 5.98 1.54 6.025 ;
    END
  END CLK
  PIN STBY
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.685 4.52 16.42 4.72 ;
        RECT 16.22 1.58 16.705 1.78 ;
        RECT 16.22 1.78 16.42 4.52 ;
    END
  END STBY
  PIN Q1B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.51 2.42 11.14 2.62 ;
        RECT 10.51 4.1 11.14 4.3 ;
        RECT 10.94 2.62 11.14 4.1 ;
    END
  END Q1B
  PIN Q2B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.86 2.42 13.51 2.62 ;
        RECT 12.86 2.62 13.06 4.1 ;
        RECT 12.86 4.1 13.51 4.3 ;
    END
  END Q2B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 17.28 6.94 ;
        RECT 0.98 3.825 1.14 6.5 ;
        RECT 1.49 3.79 1.65 6.5 ;
        RECT 3.795 3.69 3.955 6.5 ;
        RECT 7.71 3.72 7.87 6.5 ;
        RECT 9.33 3.745 9.49 6.5 ;
        RECT 11.305 3.8 11.465 6.5 ;
        RECT 12.55 3.7 12.71 6.5 ;
        RECT 14.335 3.69 14.495 6.5 ;
        RECT 15.385 3.84 15.545 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.49 0.22 1.65 2.805 ;
        RECT 3.795 0.22 3.955 2.825 ;
        RECT 11.305 0.22 11.465 2.93 ;
        RECT 12.55 0.22 12.71 2.93 ;
        RECT 14.31 1.955 14.52 2.245 ;
        RECT 14.335 0.22 14.495 1.955 ;
        RECT 14.335 2.245 14.495 2.8 ;
        RECT 16.115 0.22 16.275 2.95 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 17.28 1.78 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.94 17.28 5.14 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
      RECT 0.225 4.475 0.435 4.765 ;
      RECT 0.25 2 0.41 4.475 ;
      RECT 0.59 5.735 0.8 6.025 ;
      RECT 0.595 1.58 0.795 3.26 ;
      RECT 0.595 3.26 3.04 3.46 ;
      RECT 0.595 5.36 0.795 5.735 ;
      RECT 0.615 1.55 0.775 1.58 ;
      RECT 0.955 0.695 1.165 0.985 ;
      RECT 0.98 0.985 1.14 2.94 ;
      RECT 1.995 1.955 2.205 2.245 ;
      RECT 1.995 4.895 2.205 5.185 ;
      RECT 2 1.58 2.2 1.955 ;
      RECT 2 5.185 2.2 5.56 ;
      RECT 2.525 4.055 2.735 4.345 ;
      RECT 2.53 2.42 2.73 3.26 ;
      RECT 2.53 3.68 2.73 4.055 ;
      RECT 2.55 4.345 2.71 4.39 ;
      RECT 3.035 2.375 3.245 2.665 ;
      RECT 3.04 2.665 3.24 3.04 ;
      RECT 3.04 3.26 3.24 3.88 ;
      RECT 3.06 3.88 3.22 3.95 ;
      RECT 3.405 4.055 3.615 4.345 ;
      RECT 3.41 4.345 3.61 4.72 ;
      RECT 4.14 4.475 4.35 4.765 ;
      RECT 4.145 4.765 4.345 5.14 ;
      RECT 4.505 2.375 4.715 2.665 ;
      RECT 4.51 2.665 4.71 3.04 ;
      RECT 4.51 3.68 5.22 3.88 ;
      RECT 4.53 3.88 4.69 4.01 ;
      RECT 5.015 2.795 5.225 3.085 ;
      RECT 5.02 3.085 5.22 3.68 ;
      RECT 5.04 2.61 5.2 2.795 ;
      RECT 5.04 3.88 5.2 4.31 ;
      RECT 5.57 1.955 5.78 2.245 ;
      RECT 5.575 1.58 5.775 1.955 ;
      RECT 5.575 4.52 6.085 4.72 ;
      RECT 5.595 4.49 5.755 4.52 ;
      RECT 5.595 4.72 5.755 4.75 ;
      RECT 6.085 4.515 6.375 4.725 ;
      RECT 6.125 0.695 6.335 0.985 ;
      RECT 6.13 3.26 7.685 3.46 ;
      RECT 6.13 3.46 6.33 3.88 ;
      RECT 6.15 0.985 6.31 2.92 ;
      RECT 6.15 3.88 6.31 4.31 ;
      RECT 6.905 1.955 7.115 2.245 ;
      RECT 6.905 5.735 7.115 6.025 ;
      RECT 6.91 1.58 7.11 1.955 ;
      RECT 6.91 5.36 7.11 5.735 ;
      RECT 7.685 3.215 7.895 3.505 ;
      RECT 7.69 2.84 7.89 3.215 ;
      RECT 7.71 2.66 7.87 2.84 ;
      RECT 8.195 4.055 8.22 4.345 ;
      RECT 8.2 2.42 8.22 4.055 ;
      RECT 8.22 2.31 8.38 5.025 ;
      RECT 8.38 2.42 8.4 4.055 ;
      RECT 8.38 4.055 8.405 4.345 ;
      RECT 8.75 1.955 8.96 2.245 ;
      RECT 8.75 5.315 8.96 5.605 ;
      RECT 8.755 1.58 8.955 1.955 ;
      RECT 8.755 5.605 8.955 5.98 ;
      RECT 8.775 1.55 8.935 1.58 ;
      RECT 9.305 0.695 9.515 0.985 ;
      RECT 9.33 0.985 9.49 2.89 ;
      RECT 9.675 1.535 9.885 1.825 ;
      RECT 9.675 5.735 9.885 6.025 ;
      RECT 9.68 1.16 9.88 1.535 ;
      RECT 9.68 5.36 9.88 5.735 ;
      RECT 10.04 4.895 10.25 5.185 ;
      RECT 10.045 2.84 10.245 3.88 ;
      RECT 10.065 2.63 10.225 2.84 ;
      RECT 10.065 3.88 10.225 4.895 ;
      RECT 10.065 5.185 10.225 5.435 ;
      RECT 10.55 2.375 10.76 2.665 ;
      RECT 10.55 4.055 10.76 4.345 ;
      RECT 10.575 2.1 10.735 2.375 ;
      RECT 10.575 2.665 10.735 2.85 ;
      RECT 10.575 3.8 10.735 4.055 ;
      RECT 10.915 1.955 11.125 2.245 ;
      RECT 10.92 1.58 11.12 1.955 ;
      RECT 11.645 5.735 11.855 6.025 ;
      RECT 11.65 5.36 11.85 5.735 ;
      RECT 12.015 2.375 12.225 2.665 ;
      RECT 12.02 2.665 12.22 4.72 ;
      RECT 12.04 4.72 12.2 5.125 ;
      RECT 12.895 1.115 13.105 1.405 ;
      RECT 12.9 0.74 13.1 1.115 ;
      RECT 13.26 2.375 13.47 2.665 ;
      RECT 13.26 4.055 13.47 4.345 ;
      RECT 13.285 1.99 13.445 2.375 ;
      RECT 13.285 2.665 13.445 2.93 ;
      RECT 13.285 3.7 13.445 4.055 ;
      RECT 13.285 4.345 13.445 4.98 ;
      RECT 13.77 0.695 13.98 0.985 ;
      RECT 13.77 4.055 13.98 4.345 ;
      RECT 13.775 3.68 13.975 4.055 ;
      RECT 13.795 0.985 13.955 2.8 ;
      RECT 14.045 3.26 16.825 3.46 ;
      RECT 14.065 3.23 14.225 3.26 ;
      RECT 14.065 3.46 14.225 3.49 ;
      RECT 14.605 3.23 14.765 3.26 ;
      RECT 14.605 3.46 14.765 3.49 ;
      RECT 14.85 0.695 15.06 0.985 ;
      RECT 14.85 4.055 15.06 4.345 ;
      RECT 14.855 3.68 15.055 4.055 ;
      RECT 14.875 0.985 15.035 2.8 ;
      RECT 15.36 0.695 15.57 0.985 ;
      RECT 15.385 0.985 15.545 2.86 ;
      RECT 15.725 4.475 15.935 4.765 ;
      RECT 15.73 1.16 15.93 3.26 ;
      RECT 15.73 4.765 15.93 5.14 ;
      RECT 15.75 1.13 15.91 1.16 ;
      RECT 16.115 3.84 16.275 4.62 ;
      RECT 16.455 1.535 16.665 1.825 ;
      RECT 16.455 5.735 16.665 6.025 ;
      RECT 16.46 1.16 16.66 1.535 ;
      RECT 16.46 5.36 16.66 5.735 ;
      RECT 16.825 2.84 17.025 3.88 ;
      RECT 16.845 2.69 17.005 2.84 ;
      RECT 16.845 3.88 17.005 4.64 ;
    LAYER Metal2 ;
      RECT 0.23 3.68 0.43 5.605 ;
      RECT 0.96 0.32 15.365 0.52 ;
      RECT 0.96 0.52 1.16 0.985 ;
      RECT 2 1.16 2.2 2.245 ;
      RECT 2 3.68 2.2 5.185 ;
      RECT 2.53 1.115 2.73 4.345 ;
      RECT 3.04 1.115 3.24 2.665 ;
      RECT 3.41 3.68 3.61 4.72 ;
      RECT 4.145 3.68 4.345 4.765 ;
      RECT 4.51 1.115 4.71 2.665 ;
      RECT 5.02 2.795 5.22 3.88 ;
      RECT 5.575 1.16 5.775 2.245 ;
      RECT 6.13 0.52 6.33 0.985 ;
      RECT 6.13 3.635 6.33 4.765 ;
      RECT 6.91 1.16 7.11 2.245 ;
      RECT 6.91 5.315 7.11 6.025 ;
      RECT 7.69 3.215 7.89 4.3 ;
      RECT 8.2 4.055 8.4 5.14 ;
      RECT 8.755 1.16 8.955 2.245 ;
      RECT 8.755 4.94 8.955 5.605 ;
      RECT 8.955 4.94 10.29 5.14 ;
      RECT 9.31 0.52 9.51 0.985 ;
      RECT 9.635 5.78 11.14 5.98 ;
      RECT 9.68 1.535 9.88 3.085 ;
      RECT 10.875 2 12.02 2.2 ;
      RECT 11.65 3.215 11.85 6.025 ;
      RECT 12.02 2 12.22 2.665 ;
      RECT 12.9 1.115 13.1 2.2 ;
      RECT 13.775 0.52 13.975 0.985 ;
      RECT 13.775 3.215 13.975 4.345 ;
      RECT 14.315 1.955 14.515 3.925 ;
      RECT 14.855 0.52 15.055 0.985 ;
      RECT 14.855 3.68 15.055 4.72 ;
      RECT 15.365 0.32 15.565 0.985 ;
      RECT 16.415 5.78 16.9 5.98 ;
      RECT 16.7 4.94 16.9 5.78 ;
    LAYER Metal3 ;
      RECT 0.185 5.36 7.155 5.56 ;
      RECT 0.55 5.78 16.705 5.98 ;
      RECT 1.295 2 9 2.2 ;
      RECT 1.955 4.1 15.1 4.3 ;
      RECT 2.485 1.16 13.145 1.36 ;
      RECT 4.975 2.84 9.925 3.04 ;
      RECT 6.085 3.68 14.56 3.88 ;
      RECT 7.645 3.26 14.02 3.46 ;
  END
END alder_div3w_1

END LIBRARY

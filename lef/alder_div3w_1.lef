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
        RECT 15.595 4.52 16.42 4.72 ;
        RECT 16.22 1.58 16.615 1.78 ;
        RECT 16.22 1.78 16.42 4.52 ;
    END
  END STBY
  PIN Q1B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.38 2.42 11.14 2.62 ;
        RECT 10.38 4.1 11.14 4.3 ;
        RECT 10.94 2.62 11.14 4.1 ;
    END
  END Q1B
  PIN Q2B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.86 2.42 13.38 2.62 ;
        RECT 12.86 2.62 13.06 4.1 ;
        RECT 12.86 4.1 13.38 4.3 ;
    END
  END Q2B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 17.28 6.94 ;
        RECT 0.98 3.765 1.14 6.5 ;
        RECT 1.49 3.75 1.65 6.5 ;
        RECT 3.725 3.69 3.885 6.5 ;
        RECT 7.575 3.755 7.735 6.5 ;
        RECT 9.205 3.785 9.365 6.5 ;
        RECT 11.175 3.8 11.335 6.5 ;
        RECT 12.42 3.7 12.58 6.5 ;
        RECT 14.225 3.69 14.385 6.5 ;
        RECT 15.295 3.84 15.455 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.49 0.22 1.65 2.8 ;
        RECT 3.725 0.22 3.885 2.885 ;
        RECT 11.175 0.22 11.335 2.86 ;
        RECT 12.42 0.22 12.58 2.86 ;
        RECT 14.2 1.955 14.41 2.245 ;
        RECT 14.225 0.22 14.385 1.955 ;
        RECT 14.225 2.245 14.385 2.83 ;
        RECT 16.025 0.22 16.185 2.95 ;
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
      RECT 0.25 2.185 0.41 4.475 ;
      RECT 0.59 5.735 0.8 6.025 ;
      RECT 0.595 1.58 0.795 3.26 ;
      RECT 0.595 3.26 2.975 3.46 ;
      RECT 0.595 5.36 0.795 5.735 ;
      RECT 0.615 1.55 0.775 1.58 ;
      RECT 0.955 0.695 1.165 0.985 ;
      RECT 0.98 0.985 1.14 2.785 ;
      RECT 1.96 1.955 2.17 2.245 ;
      RECT 1.96 4.895 2.17 5.185 ;
      RECT 1.965 1.58 2.165 1.955 ;
      RECT 1.965 5.185 2.165 5.56 ;
      RECT 2.46 4.055 2.67 4.345 ;
      RECT 2.465 2.42 2.665 3.26 ;
      RECT 2.465 3.68 2.665 4.055 ;
      RECT 2.485 4.345 2.645 4.35 ;
      RECT 2.97 2.375 3.18 2.665 ;
      RECT 2.975 2.665 3.175 3.04 ;
      RECT 2.975 3.26 3.175 3.88 ;
      RECT 2.995 3.88 3.155 3.95 ;
      RECT 3.335 4.055 3.545 4.345 ;
      RECT 3.34 4.345 3.54 4.72 ;
      RECT 4.065 4.475 4.275 4.765 ;
      RECT 4.07 4.765 4.27 5.14 ;
      RECT 4.43 2.375 4.64 2.665 ;
      RECT 4.435 2.665 4.635 3.04 ;
      RECT 4.435 3.68 5.145 3.88 ;
      RECT 4.455 3.88 4.615 4.035 ;
      RECT 4.94 2.795 5.15 3.085 ;
      RECT 4.945 3.085 5.145 3.68 ;
      RECT 4.965 2.595 5.125 2.795 ;
      RECT 4.965 3.88 5.125 4.325 ;
      RECT 5.465 1.955 5.675 2.245 ;
      RECT 5.47 1.58 5.67 1.955 ;
      RECT 5.47 4.52 5.95 4.72 ;
      RECT 5.49 4.49 5.65 4.52 ;
      RECT 5.49 4.72 5.65 4.75 ;
      RECT 5.95 4.515 6.24 4.725 ;
      RECT 5.99 0.695 6.2 0.985 ;
      RECT 5.995 3.26 7.55 3.46 ;
      RECT 5.995 3.46 6.195 3.88 ;
      RECT 6.015 0.985 6.175 2.93 ;
      RECT 6.015 3.88 6.175 4.325 ;
      RECT 6.77 1.955 6.98 2.245 ;
      RECT 6.77 5.735 6.98 6.025 ;
      RECT 6.775 1.58 6.975 1.955 ;
      RECT 6.775 5.36 6.975 5.735 ;
      RECT 7.55 3.215 7.76 3.505 ;
      RECT 7.555 2.84 7.755 3.215 ;
      RECT 7.575 2.67 7.735 2.84 ;
      RECT 8.06 4.055 8.085 4.345 ;
      RECT 8.065 2.42 8.085 4.055 ;
      RECT 8.085 2.295 8.245 5.065 ;
      RECT 8.245 2.42 8.265 4.055 ;
      RECT 8.245 4.055 8.27 4.345 ;
      RECT 8.62 1.955 8.83 2.245 ;
      RECT 8.62 5.315 8.83 5.605 ;
      RECT 8.625 1.58 8.825 1.955 ;
      RECT 8.625 5.605 8.825 5.98 ;
      RECT 8.645 1.55 8.805 1.58 ;
      RECT 9.18 0.695 9.39 0.985 ;
      RECT 9.205 0.985 9.365 2.87 ;
      RECT 9.545 1.535 9.755 1.825 ;
      RECT 9.545 5.735 9.755 6.025 ;
      RECT 9.55 1.16 9.75 1.535 ;
      RECT 9.55 5.36 9.75 5.735 ;
      RECT 9.91 4.895 10.12 5.185 ;
      RECT 9.915 2.84 10.115 3.88 ;
      RECT 9.935 2.61 10.095 2.84 ;
      RECT 9.935 3.88 10.095 4.895 ;
      RECT 9.935 5.185 10.095 5.445 ;
      RECT 10.42 2.375 10.63 2.665 ;
      RECT 10.42 4.055 10.63 4.345 ;
      RECT 10.445 2.1 10.605 2.375 ;
      RECT 10.445 2.665 10.605 2.86 ;
      RECT 10.445 3.8 10.605 4.055 ;
      RECT 10.785 1.955 10.995 2.245 ;
      RECT 10.79 1.58 10.99 1.955 ;
      RECT 11.515 5.735 11.725 6.025 ;
      RECT 11.52 5.36 11.72 5.735 ;
      RECT 11.885 2.375 12.095 2.665 ;
      RECT 11.89 2.665 12.09 4.72 ;
      RECT 11.91 4.72 12.07 5.33 ;
      RECT 12.765 1.115 12.975 1.405 ;
      RECT 12.77 0.74 12.97 1.115 ;
      RECT 13.13 2.375 13.34 2.665 ;
      RECT 13.13 4.055 13.34 4.345 ;
      RECT 13.155 2.26 13.315 2.375 ;
      RECT 13.155 2.665 13.315 2.86 ;
      RECT 13.155 3.7 13.315 4.055 ;
      RECT 13.155 4.345 13.315 4.98 ;
      RECT 13.64 0.695 13.85 0.985 ;
      RECT 13.64 4.055 13.85 4.345 ;
      RECT 13.645 3.68 13.845 4.055 ;
      RECT 13.665 0.985 13.825 2.83 ;
      RECT 13.925 3.26 16.735 3.46 ;
      RECT 13.945 3.23 14.105 3.26 ;
      RECT 13.945 3.46 14.105 3.49 ;
      RECT 14.505 3.23 14.665 3.26 ;
      RECT 14.505 3.46 14.665 3.49 ;
      RECT 14.76 0.695 14.97 0.985 ;
      RECT 14.76 4.055 14.97 4.345 ;
      RECT 14.765 3.68 14.965 4.055 ;
      RECT 14.785 0.985 14.945 2.83 ;
      RECT 15.27 0.695 15.48 0.985 ;
      RECT 15.295 0.985 15.455 2.865 ;
      RECT 15.635 4.475 15.845 4.765 ;
      RECT 15.64 1.16 15.84 3.26 ;
      RECT 15.64 4.765 15.84 5.14 ;
      RECT 15.66 1.13 15.82 1.16 ;
      RECT 16.025 3.84 16.185 4.62 ;
      RECT 16.365 1.535 16.575 1.825 ;
      RECT 16.365 5.735 16.575 6.025 ;
      RECT 16.37 1.16 16.57 1.535 ;
      RECT 16.37 5.36 16.57 5.735 ;
      RECT 16.735 2.84 16.935 3.88 ;
      RECT 16.755 2.69 16.915 2.84 ;
      RECT 16.755 3.88 16.915 4.64 ;
    LAYER Metal2 ;
      RECT 0.23 3.68 0.43 5.605 ;
      RECT 0.96 0.32 15.275 0.52 ;
      RECT 0.96 0.52 1.16 0.985 ;
      RECT 1.965 1.16 2.165 2.245 ;
      RECT 1.965 3.68 2.165 5.185 ;
      RECT 2.465 1.115 2.665 4.345 ;
      RECT 2.975 1.115 3.175 2.665 ;
      RECT 3.34 3.68 3.54 4.72 ;
      RECT 4.07 3.68 4.27 4.765 ;
      RECT 4.435 1.115 4.635 2.665 ;
      RECT 4.945 2.795 5.145 3.88 ;
      RECT 5.47 1.16 5.67 2.245 ;
      RECT 5.995 0.52 6.195 0.985 ;
      RECT 5.995 3.635 6.195 4.765 ;
      RECT 6.775 1.16 6.975 2.245 ;
      RECT 6.775 5.315 6.975 6.025 ;
      RECT 7.555 3.215 7.755 4.3 ;
      RECT 8.065 4.055 8.265 5.14 ;
      RECT 8.625 1.16 8.825 2.245 ;
      RECT 8.625 4.94 8.825 5.605 ;
      RECT 8.825 4.94 10.16 5.14 ;
      RECT 9.185 0.52 9.385 0.985 ;
      RECT 9.505 5.78 11.14 5.98 ;
      RECT 9.55 1.535 9.75 3.085 ;
      RECT 10.745 2 11.89 2.2 ;
      RECT 11.52 3.215 11.72 6.025 ;
      RECT 11.89 2 12.09 2.665 ;
      RECT 12.77 1.115 12.97 2.2 ;
      RECT 13.645 0.52 13.845 0.985 ;
      RECT 13.645 3.215 13.845 4.345 ;
      RECT 14.205 1.955 14.405 3.925 ;
      RECT 14.765 0.52 14.965 0.985 ;
      RECT 14.765 3.68 14.965 4.72 ;
      RECT 15.275 0.32 15.475 0.985 ;
      RECT 16.325 5.78 16.9 5.98 ;
      RECT 16.7 4.94 16.9 5.78 ;
    LAYER Metal3 ;
      RECT 0.185 5.36 7.02 5.56 ;
      RECT 0.55 5.78 16.615 5.98 ;
      RECT 1.295 2 8.87 2.2 ;
      RECT 1.92 4.1 15.01 4.3 ;
      RECT 2.42 1.16 13.015 1.36 ;
      RECT 4.9 2.84 9.795 3.04 ;
      RECT 5.95 3.68 14.45 3.88 ;
      RECT 7.51 3.26 13.89 3.46 ;
  END
END alder_div3w_1

END LIBRARY

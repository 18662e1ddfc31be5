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
        RECT 15.625 4.52 16.42 4.72 ;
        RECT 16.22 1.58 16.645 1.78 ;
        RECT 16.22 1.78 16.42 4.52 ;
    END
  END STBY
  PIN Q1B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.47 2.42 11.14 2.62 ;
        RECT 10.47 4.1 11.14 4.3 ;
        RECT 10.94 2.62 11.14 4.1 ;
    END
  END Q1B
  PIN Q2B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.86 2.42 13.46 2.62 ;
        RECT 12.86 2.62 13.06 4.1 ;
        RECT 12.86 4.1 13.46 4.3 ;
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
        RECT 1.49 3.845 1.65 6.5 ;
        RECT 3.855 3.69 4.015 6.5 ;
        RECT 7.795 3.69 7.955 6.5 ;
        RECT 9.29 3.76 9.45 6.5 ;
        RECT 11.265 3.745 11.425 6.5 ;
        RECT 12.505 3.83 12.665 6.5 ;
        RECT 14.28 3.69 14.44 6.5 ;
        RECT 15.325 3.84 15.485 6.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.49 0.22 1.65 2.81 ;
        RECT 3.855 0.22 4.015 2.81 ;
        RECT 11.265 0.22 11.425 2.95 ;
        RECT 12.505 0.22 12.665 2.915 ;
        RECT 14.255 1.955 14.465 2.245 ;
        RECT 14.28 0.22 14.44 1.955 ;
        RECT 14.28 2.245 14.44 2.875 ;
        RECT 16.055 0.22 16.215 2.95 ;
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
      RECT 0.25 1.975 0.41 4.475 ;
      RECT 0.59 5.735 0.8 6.025 ;
      RECT 0.595 1.58 0.795 3.26 ;
      RECT 0.595 3.26 3.105 3.46 ;
      RECT 0.595 5.36 0.795 5.735 ;
      RECT 0.615 1.55 0.775 1.58 ;
      RECT 0.955 0.695 1.165 0.985 ;
      RECT 0.98 0.985 1.14 2.915 ;
      RECT 2.025 1.955 2.235 2.245 ;
      RECT 2.025 4.895 2.235 5.185 ;
      RECT 2.03 1.58 2.23 1.955 ;
      RECT 2.03 5.185 2.23 5.56 ;
      RECT 2.59 4.055 2.8 4.345 ;
      RECT 2.595 2.42 2.795 3.26 ;
      RECT 2.595 3.68 2.795 4.055 ;
      RECT 2.615 4.345 2.775 4.445 ;
      RECT 3.1 2.375 3.31 2.665 ;
      RECT 3.105 2.665 3.305 3.04 ;
      RECT 3.105 3.26 3.305 3.88 ;
      RECT 3.125 3.88 3.285 3.95 ;
      RECT 3.465 4.055 3.675 4.345 ;
      RECT 3.47 4.345 3.67 4.72 ;
      RECT 4.195 4.475 4.405 4.765 ;
      RECT 4.2 4.765 4.4 5.14 ;
      RECT 4.56 2.375 4.77 2.665 ;
      RECT 4.565 2.665 4.765 3.04 ;
      RECT 4.565 3.68 5.275 3.88 ;
      RECT 4.585 3.88 4.745 3.99 ;
      RECT 5.07 2.795 5.28 3.085 ;
      RECT 5.075 3.085 5.275 3.68 ;
      RECT 5.095 2.625 5.255 2.795 ;
      RECT 5.095 3.88 5.255 4.115 ;
      RECT 5.66 1.955 5.87 2.245 ;
      RECT 5.665 1.58 5.865 1.955 ;
      RECT 5.665 4.52 6.21 4.72 ;
      RECT 5.685 4.49 5.845 4.52 ;
      RECT 5.685 4.72 5.845 4.75 ;
      RECT 6.21 4.515 6.5 4.725 ;
      RECT 6.25 0.695 6.46 0.985 ;
      RECT 6.255 3.26 7.77 3.46 ;
      RECT 6.255 3.46 6.455 3.88 ;
      RECT 6.275 0.985 6.435 2.95 ;
      RECT 6.275 3.88 6.435 4.115 ;
      RECT 7.01 1.955 7.22 2.245 ;
      RECT 7.01 5.735 7.22 6.025 ;
      RECT 7.015 1.58 7.215 1.955 ;
      RECT 7.015 5.36 7.215 5.735 ;
      RECT 7.77 3.215 7.98 3.505 ;
      RECT 7.775 2.84 7.975 3.215 ;
      RECT 7.795 2.69 7.955 2.84 ;
      RECT 8.28 4.055 8.305 4.345 ;
      RECT 8.285 2.42 8.305 4.055 ;
      RECT 8.305 2.34 8.465 5.04 ;
      RECT 8.465 2.42 8.485 4.055 ;
      RECT 8.465 4.055 8.49 4.345 ;
      RECT 8.77 1.955 8.98 2.245 ;
      RECT 8.77 5.315 8.98 5.605 ;
      RECT 8.775 1.58 8.975 1.955 ;
      RECT 8.775 5.605 8.975 5.98 ;
      RECT 8.795 1.55 8.955 1.58 ;
      RECT 9.265 0.695 9.475 0.985 ;
      RECT 9.29 0.985 9.45 2.865 ;
      RECT 9.635 1.535 9.845 1.825 ;
      RECT 9.635 5.735 9.845 6.025 ;
      RECT 9.64 1.16 9.84 1.535 ;
      RECT 9.64 5.36 9.84 5.735 ;
      RECT 10 4.895 10.21 5.185 ;
      RECT 10.005 2.84 10.205 3.88 ;
      RECT 10.025 2.605 10.185 2.84 ;
      RECT 10.025 3.88 10.185 4.895 ;
      RECT 10.025 5.185 10.185 5.475 ;
      RECT 10.51 2.375 10.72 2.665 ;
      RECT 10.51 4.055 10.72 4.345 ;
      RECT 10.535 2.1 10.695 2.375 ;
      RECT 10.535 2.665 10.695 2.83 ;
      RECT 10.535 3.745 10.695 4.055 ;
      RECT 10.875 1.955 11.085 2.245 ;
      RECT 10.88 1.58 11.08 1.955 ;
      RECT 11.605 5.735 11.815 6.025 ;
      RECT 11.61 5.36 11.81 5.735 ;
      RECT 11.97 2.375 12.18 2.665 ;
      RECT 11.975 2.665 12.175 4.72 ;
      RECT 11.995 4.72 12.155 5.325 ;
      RECT 12.845 1.115 13.055 1.405 ;
      RECT 12.85 0.74 13.05 1.115 ;
      RECT 13.21 2.375 13.42 2.665 ;
      RECT 13.21 4.055 13.42 4.345 ;
      RECT 13.235 1.975 13.395 2.375 ;
      RECT 13.235 2.665 13.395 2.915 ;
      RECT 13.235 3.83 13.395 4.055 ;
      RECT 13.235 4.345 13.395 5.11 ;
      RECT 13.72 0.695 13.93 0.985 ;
      RECT 13.72 4.055 13.93 4.345 ;
      RECT 13.725 3.68 13.925 4.055 ;
      RECT 13.745 0.985 13.905 2.875 ;
      RECT 13.99 3.26 16.765 3.46 ;
      RECT 14.01 3.23 14.17 3.26 ;
      RECT 14.01 3.46 14.17 3.49 ;
      RECT 14.55 3.23 14.71 3.26 ;
      RECT 14.55 3.46 14.71 3.49 ;
      RECT 14.79 0.695 15 0.985 ;
      RECT 14.79 4.055 15 4.345 ;
      RECT 14.795 3.68 14.995 4.055 ;
      RECT 14.815 0.985 14.975 2.875 ;
      RECT 15.3 0.695 15.51 0.985 ;
      RECT 15.325 0.985 15.485 2.895 ;
      RECT 15.665 4.475 15.875 4.765 ;
      RECT 15.67 1.16 15.87 3.26 ;
      RECT 15.67 4.765 15.87 5.14 ;
      RECT 15.69 1.13 15.85 1.16 ;
      RECT 16.055 3.84 16.215 4.62 ;
      RECT 16.395 1.535 16.605 1.825 ;
      RECT 16.395 5.735 16.605 6.025 ;
      RECT 16.4 1.16 16.6 1.535 ;
      RECT 16.4 5.36 16.6 5.735 ;
      RECT 16.765 2.84 16.965 3.88 ;
      RECT 16.785 2.69 16.945 2.84 ;
      RECT 16.785 3.88 16.945 4.64 ;
    LAYER Metal2 ;
      RECT 0.23 3.68 0.43 4.765 ;
      RECT 0.96 0.32 15.305 0.52 ;
      RECT 0.96 0.52 1.16 0.985 ;
      RECT 2.03 1.16 2.23 2.245 ;
      RECT 2.03 3.68 2.23 5.185 ;
      RECT 2.595 1.115 2.795 4.345 ;
      RECT 3.105 1.115 3.305 2.665 ;
      RECT 3.47 3.68 3.67 4.72 ;
      RECT 4.2 3.68 4.4 4.765 ;
      RECT 4.565 1.115 4.765 2.665 ;
      RECT 5.075 2.795 5.275 3.88 ;
      RECT 5.665 1.16 5.865 2.245 ;
      RECT 6.255 0.52 6.455 0.985 ;
      RECT 6.255 3.635 6.455 4.765 ;
      RECT 7.015 1.16 7.215 2.245 ;
      RECT 7.015 4.475 7.215 6.025 ;
      RECT 7.775 3.215 7.975 4.3 ;
      RECT 8.285 4.055 8.485 5.14 ;
      RECT 8.775 1.16 8.975 2.245 ;
      RECT 8.775 4.94 8.975 5.605 ;
      RECT 8.975 4.94 10.25 5.14 ;
      RECT 9.27 0.52 9.47 0.985 ;
      RECT 9.595 5.78 11.14 5.98 ;
      RECT 9.64 1.535 9.84 3.085 ;
      RECT 10.835 2 11.975 2.2 ;
      RECT 11.61 3.215 11.81 6.025 ;
      RECT 11.975 2 12.175 2.665 ;
      RECT 12.85 1.115 13.05 2.2 ;
      RECT 13.725 0.52 13.925 0.985 ;
      RECT 13.725 3.215 13.925 4.345 ;
      RECT 14.26 1.955 14.46 3.925 ;
      RECT 14.795 0.52 14.995 0.985 ;
      RECT 14.795 3.68 14.995 4.72 ;
      RECT 15.305 0.32 15.505 0.985 ;
      RECT 16.355 5.78 16.9 5.98 ;
      RECT 16.7 4.94 16.9 5.78 ;
    LAYER Metal3 ;
      RECT 0.185 4.52 7.26 4.72 ;
      RECT 0.55 5.78 16.645 5.98 ;
      RECT 1.295 2 9.02 2.2 ;
      RECT 1.985 4.1 15.04 4.3 ;
      RECT 2.55 1.16 13.095 1.36 ;
      RECT 5.03 2.84 9.885 3.04 ;
      RECT 6.21 3.68 14.505 3.88 ;
      RECT 7.73 3.26 13.97 3.46 ;
  END
END alder_div3w_1

END LIBRARY

# LEF abstract of dnu_dlhq_1, written by dnu.layout.lef from its GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dnu_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dnu_dlhq_1 0 0 ;
  SIZE 21.12 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dnu_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3108 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.075 1.575 17.365 1.785 ;
        RECT 17.2 0.5 17.36 1.575 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7274 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 5.07 1.52 5.8 ;
        RECT 1.36 5.8 4.29 5.96 ;
        RECT 1.36 5.96 1.52 6.55 ;
        RECT 4.13 5.96 4.29 6.55 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5460 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.48 6.29 10.64 6.34 ;
        RECT 10.48 6.34 14.3 6.38 ;
        RECT 10.48 6.38 11.965 6.5 ;
        RECT 10.48 6.5 10.64 6.55 ;
        RECT 11.415 6.155 11.625 6.34 ;
        RECT 11.44 6.5 11.6 6.55 ;
        RECT 11.805 6.22 14.3 6.34 ;
        RECT 13.41 6.38 13.57 6.55 ;
        RECT 14.14 6.38 14.3 6.55 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.12 4 ;
        RECT 0.79 4 0.95 4.54 ;
        RECT 2 3.02 2.16 3.56 ;
        RECT 2.235 4 2.395 4.54 ;
        RECT 3.255 4 3.415 4.54 ;
        RECT 6.675 4 6.835 4.54 ;
        RECT 6.9 3.02 7.06 3.56 ;
        RECT 8.87 3.02 9.03 3.56 ;
        RECT 8.875 4 9.035 4.54 ;
        RECT 10.845 4 11.005 4.54 ;
        RECT 11.57 3.02 11.73 3.56 ;
        RECT 14.05 3.02 14.21 3.56 ;
        RECT 15.965 4 16.125 4.54 ;
        RECT 16.23 3.02 16.39 3.56 ;
        RECT 17.71 3.02 17.87 3.56 ;
        RECT 18.445 4 18.605 4.54 ;
        RECT 20.165 4 20.325 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 2 0.22 2.16 0.76 ;
        RECT 6.9 0.22 7.06 0.76 ;
        RECT 8.87 0.22 9.03 0.76 ;
        RECT 11.57 0.22 11.73 0.76 ;
        RECT 14.05 0.22 14.21 0.76 ;
        RECT 16.23 0.22 16.39 0.76 ;
        RECT 17.71 0.22 17.87 0.76 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 21.12 7.78 ;
        RECT 0.79 6.8 0.95 7.34 ;
        RECT 2.235 6.8 2.395 7.34 ;
        RECT 3.255 6.8 3.415 7.34 ;
        RECT 4.495 6.8 4.655 7.34 ;
        RECT 6.675 6.8 6.835 7.34 ;
        RECT 8.875 6.8 9.035 7.34 ;
        RECT 10.845 6.8 11.005 7.34 ;
        RECT 15.965 6.8 16.125 7.34 ;
        RECT 18.445 6.8 18.605 7.34 ;
        RECT 20.165 6.8 20.325 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 0.695 0.975 0.985 ;
      RECT 0.79 0.5 0.95 0.695 ;
      RECT 0.79 0.985 0.95 3.28 ;
      RECT 1.13 2.795 1.34 3.085 ;
      RECT 1.155 1.01 1.315 2.795 ;
      RECT 1.61 2.375 1.82 2.665 ;
      RECT 1.635 1.01 1.795 2.375 ;
      RECT 1.7 6.575 1.91 6.865 ;
      RECT 1.725 4.28 1.885 4.96 ;
      RECT 1.725 4.96 3.925 5.12 ;
      RECT 1.725 6.865 1.885 7.06 ;
      RECT 2.365 1.01 2.525 1.575 ;
      RECT 2.365 1.575 2.665 1.76 ;
      RECT 2.365 2.02 2.665 2.205 ;
      RECT 2.365 2.205 2.525 2.835 ;
      RECT 2.365 2.835 2.665 3.02 ;
      RECT 2.375 1.76 2.665 1.785 ;
      RECT 2.375 1.995 2.665 2.02 ;
      RECT 2.375 3.02 2.665 3.045 ;
      RECT 2.72 6.575 2.93 6.865 ;
      RECT 2.745 4.28 2.905 4.96 ;
      RECT 2.745 5.12 2.905 5.355 ;
      RECT 2.745 5.355 3.085 5.54 ;
      RECT 2.745 6.865 2.905 7.06 ;
      RECT 2.795 5.54 3.085 5.565 ;
      RECT 2.82 1.115 3.03 1.405 ;
      RECT 2.845 1.01 3.005 1.115 ;
      RECT 2.845 1.405 3.005 2.49 ;
      RECT 3.215 0.735 3.505 0.945 ;
      RECT 3.325 0.945 3.485 2.02 ;
      RECT 3.325 2.02 4.385 2.18 ;
      RECT 3.325 2.18 3.485 2.49 ;
      RECT 3.635 6.615 3.925 6.825 ;
      RECT 3.665 1.115 4.725 1.18 ;
      RECT 3.665 1.18 5.455 1.22 ;
      RECT 3.665 1.22 3.875 1.405 ;
      RECT 3.69 0.5 3.85 0.55 ;
      RECT 3.69 0.55 5.09 0.695 ;
      RECT 3.69 0.695 5.115 0.71 ;
      RECT 3.69 0.71 3.85 0.76 ;
      RECT 3.69 1.06 4.725 1.115 ;
      RECT 3.69 3.02 3.85 3.07 ;
      RECT 3.69 3.07 4.385 3.085 ;
      RECT 3.69 3.085 4.36 3.23 ;
      RECT 3.69 3.23 3.85 3.28 ;
      RECT 3.765 4.28 3.925 4.5 ;
      RECT 3.765 4.5 4.29 4.54 ;
      RECT 3.765 4.54 5.185 4.66 ;
      RECT 3.765 4.66 3.925 4.96 ;
      RECT 3.765 6.825 3.925 7.06 ;
      RECT 4.13 4.66 5.185 4.7 ;
      RECT 4.175 1.955 4.385 2.02 ;
      RECT 4.175 2.18 4.385 2.245 ;
      RECT 4.175 2.795 4.385 3.07 ;
      RECT 4.2 3.23 4.36 3.28 ;
      RECT 4.54 1.535 4.75 1.6 ;
      RECT 4.54 1.6 5.09 1.76 ;
      RECT 4.54 1.76 4.75 1.825 ;
      RECT 4.565 1.22 5.455 1.34 ;
      RECT 4.565 2.23 4.725 2.28 ;
      RECT 4.565 2.28 5.09 2.415 ;
      RECT 4.565 2.415 5.185 2.49 ;
      RECT 4.725 2.49 5.185 2.55 ;
      RECT 4.895 2.55 5.185 2.625 ;
      RECT 4.895 2.835 5.185 3.045 ;
      RECT 4.895 4.515 5.185 4.54 ;
      RECT 4.895 4.7 5.185 4.725 ;
      RECT 4.905 0.71 5.115 0.985 ;
      RECT 4.93 0.5 5.09 0.55 ;
      RECT 4.93 1.76 5.09 2.28 ;
      RECT 4.93 3.045 5.365 3.07 ;
      RECT 4.93 3.07 5.82 3.23 ;
      RECT 4.93 3.23 5.09 3.28 ;
      RECT 5.27 1.535 5.48 1.825 ;
      RECT 5.295 1.01 5.455 1.18 ;
      RECT 5.295 1.34 5.455 1.535 ;
      RECT 5.465 4.28 5.625 4.54 ;
      RECT 5.465 4.54 6.495 4.7 ;
      RECT 5.465 4.7 5.625 7.06 ;
      RECT 5.66 0.5 5.82 3.07 ;
      RECT 5.66 3.23 5.82 3.28 ;
      RECT 5.805 4.895 6.015 5.185 ;
      RECT 5.83 5.185 5.99 6.55 ;
      RECT 6 1.535 6.21 1.825 ;
      RECT 6.025 1.01 6.185 1.535 ;
      RECT 6.025 2.02 8.3 2.05 ;
      RECT 6.025 2.05 6.55 2.18 ;
      RECT 6.025 2.18 6.185 2.49 ;
      RECT 6.285 4.475 6.495 4.54 ;
      RECT 6.285 4.7 6.495 4.765 ;
      RECT 6.31 5.07 6.47 5.8 ;
      RECT 6.31 5.8 7.285 5.96 ;
      RECT 6.31 5.96 6.47 6.55 ;
      RECT 6.365 2.795 6.575 3.085 ;
      RECT 6.39 0.5 6.55 1.18 ;
      RECT 6.39 1.18 7.425 1.34 ;
      RECT 6.39 1.89 7.79 2.02 ;
      RECT 6.39 2.44 7.425 2.6 ;
      RECT 6.39 2.6 6.55 2.795 ;
      RECT 6.39 3.085 6.55 3.28 ;
      RECT 6.995 5.775 7.285 5.8 ;
      RECT 6.995 5.96 7.285 5.985 ;
      RECT 6.995 6.195 7.285 6.405 ;
      RECT 7.015 4.895 7.225 5.185 ;
      RECT 7.04 5.185 7.2 5.37 ;
      RECT 7.04 6.405 7.2 6.59 ;
      RECT 7.24 0.695 7.45 0.985 ;
      RECT 7.265 0.985 7.425 1.18 ;
      RECT 7.265 2.23 7.425 2.44 ;
      RECT 7.415 4.515 8.16 4.66 ;
      RECT 7.415 4.66 7.705 4.725 ;
      RECT 7.415 6.615 7.705 6.825 ;
      RECT 7.52 4.5 8.16 4.515 ;
      RECT 7.52 5.07 7.68 6.615 ;
      RECT 7.605 1.115 7.815 1.405 ;
      RECT 7.605 2.375 7.815 2.665 ;
      RECT 7.63 0.5 7.79 1.115 ;
      RECT 7.63 2.05 8.3 2.18 ;
      RECT 7.63 2.665 7.79 3.28 ;
      RECT 8 4.66 8.16 5.38 ;
      RECT 8 5.38 8.525 5.54 ;
      RECT 8 6.22 8.525 6.38 ;
      RECT 8 6.38 8.16 6.55 ;
      RECT 8.14 0.5 8.3 2.02 ;
      RECT 8.14 2.18 8.3 3.28 ;
      RECT 8.34 4.475 8.55 4.765 ;
      RECT 8.34 6.575 8.55 6.865 ;
      RECT 8.365 4.28 8.525 4.475 ;
      RECT 8.365 5.54 8.525 6.22 ;
      RECT 8.365 6.865 8.525 7.06 ;
      RECT 8.505 1.01 8.665 1.06 ;
      RECT 8.505 1.06 9.395 1.22 ;
      RECT 8.505 1.22 8.665 1.27 ;
      RECT 8.505 2.23 8.665 2.28 ;
      RECT 8.505 2.28 9.395 2.44 ;
      RECT 8.505 2.44 8.665 2.49 ;
      RECT 9.095 5.355 9.4 5.54 ;
      RECT 9.095 5.54 9.425 5.565 ;
      RECT 9.155 5.565 9.425 5.735 ;
      RECT 9.21 2.795 9.42 3.085 ;
      RECT 9.215 5.735 9.425 6.025 ;
      RECT 9.235 1.01 9.395 1.06 ;
      RECT 9.235 1.22 9.395 2.28 ;
      RECT 9.235 2.44 9.395 2.795 ;
      RECT 9.24 5.07 9.4 5.355 ;
      RECT 9.24 6.025 9.4 6.55 ;
      RECT 9.575 2.375 9.785 2.665 ;
      RECT 9.58 6.575 9.79 6.865 ;
      RECT 9.6 0.5 9.76 2.375 ;
      RECT 9.6 2.665 9.76 3.28 ;
      RECT 9.605 4.28 9.765 6.575 ;
      RECT 9.605 6.865 9.765 7.06 ;
      RECT 10.085 0.695 10.295 0.985 ;
      RECT 10.085 2.375 10.295 3.085 ;
      RECT 10.09 5.735 10.3 5.8 ;
      RECT 10.09 5.8 12.475 5.96 ;
      RECT 10.09 5.96 10.3 6.445 ;
      RECT 10.11 0.5 10.27 0.695 ;
      RECT 10.11 0.985 10.27 2.375 ;
      RECT 10.11 3.085 10.27 3.28 ;
      RECT 10.115 4.28 10.275 5.735 ;
      RECT 10.115 6.445 10.275 7.06 ;
      RECT 10.475 1.01 10.635 1.6 ;
      RECT 10.475 1.6 12.605 1.76 ;
      RECT 10.475 1.76 10.635 2.49 ;
      RECT 10.48 5.07 10.64 5.12 ;
      RECT 10.48 5.12 11.625 5.28 ;
      RECT 10.48 5.28 10.64 5.33 ;
      RECT 10.815 0.695 11.025 0.985 ;
      RECT 10.815 1.955 11.025 2.02 ;
      RECT 10.815 2.02 12.265 2.18 ;
      RECT 10.815 2.18 11.025 2.245 ;
      RECT 10.815 2.795 11.025 3.085 ;
      RECT 10.84 0.5 11 0.695 ;
      RECT 10.84 3.085 11 3.28 ;
      RECT 11.18 1.115 11.39 1.405 ;
      RECT 11.205 0.93 11.365 1.115 ;
      RECT 11.205 2.18 11.365 2.49 ;
      RECT 11.235 5.28 11.625 5.315 ;
      RECT 11.415 4.895 11.625 5.12 ;
      RECT 11.415 5.315 11.625 5.605 ;
      RECT 11.615 2.415 11.905 2.44 ;
      RECT 11.615 2.44 12.24 2.625 ;
      RECT 11.805 4.28 11.965 4.765 ;
      RECT 11.805 4.765 12.035 4.935 ;
      RECT 11.805 4.935 12.325 5.12 ;
      RECT 11.805 6.8 11.965 6.85 ;
      RECT 11.805 6.85 12.5 6.865 ;
      RECT 11.805 6.865 12.475 7.01 ;
      RECT 11.805 7.01 11.965 7.06 ;
      RECT 11.905 2.625 12.24 2.67 ;
      RECT 12.035 5.12 12.325 5.145 ;
      RECT 12.055 0.695 12.265 0.985 ;
      RECT 12.055 1.955 12.265 2.02 ;
      RECT 12.055 2.18 12.265 2.245 ;
      RECT 12.08 0.5 12.24 0.695 ;
      RECT 12.08 1.18 12.63 1.34 ;
      RECT 12.08 1.34 12.24 1.6 ;
      RECT 12.08 2.67 12.24 2.86 ;
      RECT 12.08 2.86 12.63 3.02 ;
      RECT 12.08 3.02 12.24 3.28 ;
      RECT 12.29 6.575 12.5 6.85 ;
      RECT 12.315 4.28 12.475 4.515 ;
      RECT 12.315 4.515 12.745 4.7 ;
      RECT 12.315 5.38 12.84 5.54 ;
      RECT 12.315 5.54 12.475 5.8 ;
      RECT 12.42 1.115 12.63 1.18 ;
      RECT 12.42 1.34 12.63 1.405 ;
      RECT 12.42 2.795 12.63 2.86 ;
      RECT 12.42 3.02 12.63 3.085 ;
      RECT 12.445 1.01 12.605 1.115 ;
      RECT 12.445 1.76 12.605 2.49 ;
      RECT 12.455 4.7 12.745 4.725 ;
      RECT 12.655 5.735 12.865 5.8 ;
      RECT 12.655 5.8 14.3 5.96 ;
      RECT 12.655 5.96 12.865 6.025 ;
      RECT 12.68 5.07 12.84 5.38 ;
      RECT 12.785 2.375 12.995 2.665 ;
      RECT 12.81 0.5 12.97 2.375 ;
      RECT 12.81 2.665 12.97 3.28 ;
      RECT 13.02 4.475 13.935 4.49 ;
      RECT 13.02 4.49 13.23 4.765 ;
      RECT 13.02 6.575 13.23 6.865 ;
      RECT 13.045 4.28 13.205 4.33 ;
      RECT 13.045 4.33 13.935 4.475 ;
      RECT 13.045 6.865 13.205 7.06 ;
      RECT 13.295 0.695 13.505 0.985 ;
      RECT 13.295 1.535 13.505 1.6 ;
      RECT 13.295 1.6 15.055 1.76 ;
      RECT 13.295 1.76 13.505 1.825 ;
      RECT 13.295 2.795 13.505 3.085 ;
      RECT 13.32 0.5 13.48 0.695 ;
      RECT 13.32 3.085 13.48 3.28 ;
      RECT 13.385 5.315 13.595 5.38 ;
      RECT 13.385 5.38 13.935 5.54 ;
      RECT 13.385 5.54 13.595 5.605 ;
      RECT 13.66 1.115 13.87 1.405 ;
      RECT 13.66 1.955 13.87 2.245 ;
      RECT 13.685 0.93 13.845 1.115 ;
      RECT 13.685 2.245 13.845 2.49 ;
      RECT 13.75 6.575 13.96 6.865 ;
      RECT 13.775 4.28 13.935 4.33 ;
      RECT 13.775 4.49 13.935 5.38 ;
      RECT 13.775 6.865 13.935 7.06 ;
      RECT 14.14 5.07 14.3 5.8 ;
      RECT 14.39 1.115 14.6 1.405 ;
      RECT 14.39 2.375 14.6 3.085 ;
      RECT 14.415 0.93 14.575 1.115 ;
      RECT 14.415 2.23 14.575 2.375 ;
      RECT 14.48 5.315 14.69 5.605 ;
      RECT 14.48 6.575 14.69 6.865 ;
      RECT 14.505 4.28 14.665 5.315 ;
      RECT 14.505 5.605 14.665 6.575 ;
      RECT 14.505 6.865 14.665 7.06 ;
      RECT 14.87 5.07 15.03 5.51 ;
      RECT 14.87 5.51 16.635 5.67 ;
      RECT 14.87 5.67 15.03 6.55 ;
      RECT 14.895 1.01 15.055 1.18 ;
      RECT 14.895 1.18 16.755 1.34 ;
      RECT 14.895 1.76 15.055 2.02 ;
      RECT 14.895 2.02 19.465 2.18 ;
      RECT 14.895 2.18 15.055 2.49 ;
      RECT 15.21 4.895 15.42 4.96 ;
      RECT 15.21 4.96 15.76 5.12 ;
      RECT 15.21 5.12 15.42 5.185 ;
      RECT 15.21 6.575 15.42 6.865 ;
      RECT 15.235 0.695 15.445 0.985 ;
      RECT 15.235 4.28 15.395 4.33 ;
      RECT 15.235 4.33 15.76 4.475 ;
      RECT 15.235 4.475 15.785 4.49 ;
      RECT 15.235 4.49 15.395 4.54 ;
      RECT 15.235 6.865 15.395 7.06 ;
      RECT 15.26 0.5 15.42 0.695 ;
      RECT 15.26 2.44 16.105 2.6 ;
      RECT 15.26 2.6 15.42 3.28 ;
      RECT 15.575 4.49 15.785 4.765 ;
      RECT 15.575 6.155 15.785 6.445 ;
      RECT 15.6 5.12 15.76 5.33 ;
      RECT 15.6 6.445 15.76 6.63 ;
      RECT 15.815 2.415 16.105 2.44 ;
      RECT 15.815 2.6 16.105 2.625 ;
      RECT 16.45 4.475 16.66 4.765 ;
      RECT 16.45 6.575 16.66 6.865 ;
      RECT 16.475 4.28 16.635 4.475 ;
      RECT 16.475 5.12 17 5.28 ;
      RECT 16.475 5.28 16.635 5.51 ;
      RECT 16.475 5.67 16.635 5.8 ;
      RECT 16.475 5.8 19.115 5.96 ;
      RECT 16.475 5.96 16.635 6.22 ;
      RECT 16.475 6.22 17 6.38 ;
      RECT 16.475 6.865 16.635 7.06 ;
      RECT 16.595 1.01 16.755 1.18 ;
      RECT 16.595 1.34 16.755 2.02 ;
      RECT 16.595 2.18 16.755 2.49 ;
      RECT 16.84 5.07 17 5.12 ;
      RECT 16.84 5.28 17 5.33 ;
      RECT 16.84 6.38 17 6.55 ;
      RECT 17.075 2.835 17.365 3.045 ;
      RECT 17.18 5.315 17.39 5.605 ;
      RECT 17.18 6.155 17.39 6.445 ;
      RECT 17.2 3.045 17.36 3.28 ;
      RECT 17.205 4.28 17.365 5.315 ;
      RECT 17.205 6.445 17.365 7.06 ;
      RECT 17.69 4.475 17.9 4.765 ;
      RECT 17.69 6.575 17.9 6.865 ;
      RECT 17.715 4.28 17.875 4.475 ;
      RECT 17.715 6.865 17.875 7.06 ;
      RECT 17.915 5.355 18.24 5.54 ;
      RECT 17.915 5.54 18.205 5.565 ;
      RECT 18.055 6.155 18.265 6.445 ;
      RECT 18.08 5.07 18.24 5.355 ;
      RECT 18.08 6.445 18.24 6.63 ;
      RECT 18.955 4.28 19.115 5.8 ;
      RECT 18.955 5.96 19.115 7.06 ;
      RECT 19.175 1.995 19.465 2.02 ;
      RECT 19.175 2.18 19.465 2.205 ;
      RECT 19.295 4.475 19.505 4.765 ;
      RECT 19.32 4.765 19.48 6.55 ;
      RECT 19.775 4.895 19.985 5.185 ;
      RECT 19.8 5.185 19.96 6.55 ;
    LAYER Metal2 ;
      RECT 0.725 0.74 3.505 0.94 ;
      RECT 1.09 2.84 1.38 3.04 ;
      RECT 1.16 3.04 1.36 4.52 ;
      RECT 1.16 4.52 1.95 4.72 ;
      RECT 1.57 2.42 3.46 2.62 ;
      RECT 1.66 6.62 3.925 6.82 ;
      RECT 2.35 1.16 3.07 1.36 ;
      RECT 2.375 1.58 3.095 1.78 ;
      RECT 2.375 2 3.88 2.2 ;
      RECT 2.375 2.84 2.665 3.04 ;
      RECT 2.42 3.04 2.62 4.94 ;
      RECT 2.42 4.94 3.085 5.14 ;
      RECT 2.795 5.36 3.085 5.56 ;
      RECT 2.84 5.56 3.04 6.62 ;
      RECT 3.215 4.52 3.88 4.72 ;
      RECT 3.26 2.62 3.46 2.84 ;
      RECT 3.26 2.84 3.55 3.04 ;
      RECT 3.625 1.16 3.915 1.36 ;
      RECT 3.68 1.36 3.88 2 ;
      RECT 3.68 4.72 3.88 5.36 ;
      RECT 3.68 5.36 8.545 5.56 ;
      RECT 4.1 2.84 4.425 3.04 ;
      RECT 4.1 3.04 4.3 4.94 ;
      RECT 4.1 4.94 6.055 5.14 ;
      RECT 4.135 2 6.445 2.2 ;
      RECT 4.285 1.58 5.005 1.78 ;
      RECT 4.465 2.42 5.185 2.62 ;
      RECT 4.865 0.74 5.155 0.94 ;
      RECT 4.895 2.84 5.185 3.04 ;
      RECT 4.895 4.52 5.52 4.72 ;
      RECT 4.94 0.94 5.14 1.16 ;
      RECT 4.94 1.16 6.82 1.36 ;
      RECT 4.94 3.04 5.14 4.52 ;
      RECT 5.23 1.58 6.25 1.78 ;
      RECT 5.78 2.42 7.24 2.62 ;
      RECT 5.78 2.62 5.98 4.94 ;
      RECT 6.245 2.84 6.965 3.04 ;
      RECT 6.245 4.52 7.705 4.72 ;
      RECT 6.325 4.94 7.265 5.14 ;
      RECT 6.62 1.36 6.82 1.58 ;
      RECT 6.62 1.58 7.49 1.78 ;
      RECT 6.985 6.62 7.705 6.82 ;
      RECT 6.995 5.78 7.855 5.98 ;
      RECT 6.995 6.2 7.855 6.4 ;
      RECT 7.04 1.78 7.24 2.42 ;
      RECT 7.2 0.74 10.335 0.94 ;
      RECT 7.415 1.16 8.08 1.36 ;
      RECT 7.46 2.84 8.5 3.04 ;
      RECT 7.46 3.04 7.66 4.52 ;
      RECT 7.565 2.42 8.08 2.62 ;
      RECT 7.88 1.36 8.08 2.42 ;
      RECT 7.88 4.94 8.5 5.36 ;
      RECT 8.3 1.58 11.02 1.78 ;
      RECT 8.3 1.78 8.5 2.84 ;
      RECT 8.3 4.52 8.59 4.72 ;
      RECT 8.3 4.72 8.5 4.94 ;
      RECT 8.3 5.56 8.5 6.62 ;
      RECT 8.3 6.62 8.59 6.82 ;
      RECT 9.095 4.94 9.385 5.14 ;
      RECT 9.095 5.36 9.385 5.56 ;
      RECT 9.095 5.78 9.465 5.98 ;
      RECT 9.105 2.42 9.825 2.62 ;
      RECT 9.14 2.84 9.46 3.04 ;
      RECT 9.14 3.04 9.34 4.94 ;
      RECT 9.14 5.56 9.34 5.78 ;
      RECT 9.54 6.2 10.34 6.4 ;
      RECT 9.54 6.62 10.26 6.82 ;
      RECT 9.775 2.84 10.495 3.04 ;
      RECT 9.935 5.36 11.02 5.56 ;
      RECT 9.98 5.78 10.34 5.98 ;
      RECT 9.98 5.98 10.18 6.2 ;
      RECT 10.045 2.42 10.335 2.84 ;
      RECT 10.775 0.74 12.305 0.94 ;
      RECT 10.775 2 11.065 2.2 ;
      RECT 10.775 2.84 11.065 3.04 ;
      RECT 10.775 5.78 11.065 5.98 ;
      RECT 10.82 1.16 11.43 1.36 ;
      RECT 10.82 1.36 11.02 1.58 ;
      RECT 10.82 1.78 11.02 2 ;
      RECT 10.82 2.42 11.905 2.62 ;
      RECT 10.82 2.62 11.02 2.84 ;
      RECT 10.82 4.52 12.745 4.72 ;
      RECT 10.82 4.72 11.02 5.36 ;
      RECT 10.82 5.98 11.02 6.62 ;
      RECT 10.82 6.62 12.03 6.82 ;
      RECT 11.375 4.94 11.665 5.36 ;
      RECT 11.375 5.36 11.86 5.56 ;
      RECT 11.375 6.2 11.86 6.4 ;
      RECT 11.615 1.58 13.545 1.78 ;
      RECT 11.66 2.84 12.03 3.04 ;
      RECT 11.66 3.04 11.86 4.52 ;
      RECT 11.66 5.56 11.86 6.2 ;
      RECT 12.015 2 13.96 2.2 ;
      RECT 12.035 4.94 12.7 5.14 ;
      RECT 12.25 6.62 12.7 6.82 ;
      RECT 12.38 1.16 13.1 1.36 ;
      RECT 12.38 2.84 13.545 3.04 ;
      RECT 12.5 5.14 12.7 5.78 ;
      RECT 12.5 5.78 12.905 5.98 ;
      RECT 12.5 5.98 12.7 6.62 ;
      RECT 12.745 2.42 13.465 2.62 ;
      RECT 12.92 6.2 13.54 6.4 ;
      RECT 12.92 6.4 13.12 6.62 ;
      RECT 12.92 6.62 13.27 6.82 ;
      RECT 12.98 4.52 13.7 4.72 ;
      RECT 13.255 0.74 13.975 0.94 ;
      RECT 13.255 5.78 13.545 5.98 ;
      RECT 13.34 5.98 13.54 6.2 ;
      RECT 13.345 5.36 13.96 5.56 ;
      RECT 13.62 1.16 13.96 1.36 ;
      RECT 13.71 6.62 14 6.82 ;
      RECT 13.76 1.36 13.96 2 ;
      RECT 13.76 5.56 13.96 6.62 ;
      RECT 14.18 1.16 14.64 1.36 ;
      RECT 14.18 1.36 14.38 2.42 ;
      RECT 14.18 2.42 14.64 2.62 ;
      RECT 14.35 2.84 14.8 3.04 ;
      RECT 14.35 6.62 14.73 7 ;
      RECT 14.44 4.94 14.8 5.14 ;
      RECT 14.44 5.36 14.73 5.86 ;
      RECT 14.6 3.04 14.8 4.94 ;
      RECT 14.805 2 15.22 2.2 ;
      RECT 14.975 1.16 15.265 1.36 ;
      RECT 15.02 0.74 15.485 0.94 ;
      RECT 15.02 0.94 15.22 1.16 ;
      RECT 15.02 1.36 15.22 1.58 ;
      RECT 15.02 1.58 15.64 1.78 ;
      RECT 15.02 2.2 15.22 4.94 ;
      RECT 15.02 4.94 15.46 5.14 ;
      RECT 15.02 5.14 15.22 5.78 ;
      RECT 15.02 5.78 15.64 5.98 ;
      RECT 15.17 6.62 17.94 6.82 ;
      RECT 15.44 1.78 15.64 2.42 ;
      RECT 15.44 2.42 16.105 2.62 ;
      RECT 15.44 5.98 15.64 6.2 ;
      RECT 15.44 6.2 16.82 6.4 ;
      RECT 15.535 4.52 17.94 4.72 ;
      RECT 15.535 5.36 17.43 5.56 ;
      RECT 17.075 1.58 17.365 1.78 ;
      RECT 17.075 2.84 17.365 3.04 ;
      RECT 17.12 1.78 17.32 2.84 ;
      RECT 17.12 5.56 17.32 6.2 ;
      RECT 17.12 6.2 17.43 6.4 ;
      RECT 17.495 4.94 20.025 5.14 ;
      RECT 17.65 6.2 18.305 6.4 ;
      RECT 17.915 5.36 18.205 5.56 ;
      RECT 17.96 5.56 18.16 6.2 ;
      RECT 18.755 5.78 19.045 5.98 ;
      RECT 18.8 5.14 19 5.78 ;
      RECT 19.175 2 19.465 2.2 ;
      RECT 19.22 2.2 19.42 4.52 ;
      RECT 19.22 4.52 19.545 4.72 ;
    LAYER Metal3 ;
      RECT 1.66 4.52 3.505 4.72 ;
      RECT 2.78 1.16 7.705 1.36 ;
      RECT 2.795 1.58 4.79 1.78 ;
      RECT 2.795 4.94 11.665 5.14 ;
      RECT 3.26 2.84 10.225 3.04 ;
      RECT 4.895 2.42 9.46 2.62 ;
      RECT 5.23 4.52 13.27 4.72 ;
      RECT 6.155 2 15.095 2.2 ;
      RECT 7.2 1.58 11.905 1.78 ;
      RECT 7.415 6.62 9.83 6.82 ;
      RECT 7.565 5.78 11.065 5.98 ;
      RECT 7.565 6.2 9.83 6.4 ;
      RECT 8.255 5.36 10.225 5.56 ;
      RECT 10.045 2.42 13.035 2.62 ;
      RECT 11.74 2.84 14.64 3.04 ;
      RECT 11.74 6.62 14.64 6.82 ;
      RECT 12.015 0.74 13.545 0.94 ;
      RECT 12.38 1.16 15.265 1.36 ;
      RECT 13.255 5.78 19.045 5.98 ;
      RECT 14.44 4.94 17.785 5.14 ;
      RECT 14.44 5.36 15.825 5.56 ;
      RECT 16.53 6.2 17.94 6.4 ;
  END
END dnu_dlhq_1

END LIBRARY

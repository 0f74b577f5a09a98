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
    ANTENNADIFFAREA 0.3404 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 0.735 2 0.92 ;
        RECT 1.535 0.92 1.825 0.945 ;
        RECT 1.825 0.555 2 0.735 ;
        RECT 1.84 0.5 2 0.555 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7274 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.695 6.155 16.905 6.445 ;
        RECT 16.72 6.445 16.88 6.63 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5460 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.025 5.95 8.915 6.11 ;
        RECT 8.025 6.11 8.185 6.55 ;
        RECT 8.755 6.11 8.915 6.22 ;
        RECT 8.755 6.22 9.645 6.34 ;
        RECT 8.755 6.34 12.105 6.38 ;
        RECT 8.755 6.38 8.915 6.55 ;
        RECT 9.485 6.38 10.01 6.5 ;
        RECT 9.85 6.22 12.105 6.34 ;
        RECT 10.725 6.38 10.885 6.55 ;
        RECT 11.895 6.155 12.105 6.22 ;
        RECT 11.895 6.38 12.105 6.445 ;
        RECT 11.92 6.445 12.08 6.55 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.12 4 ;
        RECT 0.79 3.02 0.95 3.56 ;
        RECT 2 4 2.16 4.54 ;
        RECT 2.35 3.02 2.51 3.56 ;
        RECT 3.72 4 3.88 4.54 ;
        RECT 4.53 3.02 4.69 3.56 ;
        RECT 6.42 4 6.58 4.54 ;
        RECT 6.5 3.02 6.66 3.56 ;
        RECT 8.98 3.02 9.14 3.56 ;
        RECT 10.22 3.02 10.38 3.56 ;
        RECT 11.09 4 11.25 4.54 ;
        RECT 11.46 3.02 11.62 3.56 ;
        RECT 12.7 3.02 12.86 3.56 ;
        RECT 13.525 4 13.685 4.54 ;
        RECT 16.185 4 16.345 4.54 ;
        RECT 17.595 4 17.755 4.54 ;
        RECT 17.6 3.02 17.76 3.56 ;
        RECT 18.615 4 18.775 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 0.79 0.22 0.95 0.76 ;
        RECT 2.35 0.22 2.51 0.76 ;
        RECT 4.53 0.22 4.69 0.76 ;
        RECT 6.5 0.22 6.66 0.76 ;
        RECT 8.98 0.22 9.14 0.76 ;
        RECT 10.22 0.22 10.38 0.76 ;
        RECT 11.46 0.22 11.62 0.76 ;
        RECT 12.7 0.22 12.86 0.76 ;
        RECT 17.6 0.22 17.76 0.76 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 21.12 7.78 ;
        RECT 2 6.8 2.16 7.34 ;
        RECT 3.72 6.8 3.88 7.34 ;
        RECT 6.42 6.8 6.58 7.34 ;
        RECT 11.09 6.8 11.25 7.34 ;
        RECT 13.525 6.8 13.685 7.34 ;
        RECT 16.185 6.8 16.345 7.34 ;
        RECT 17.595 6.8 17.755 7.34 ;
        RECT 18.615 6.8 18.775 7.34 ;
        RECT 19.855 6.8 20.015 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 4.28 0.95 4.5 ;
      RECT 0.79 4.5 1.82 4.66 ;
      RECT 0.79 4.66 0.95 7.06 ;
      RECT 1.13 2.795 1.34 3.085 ;
      RECT 1.13 4.895 1.34 5.185 ;
      RECT 1.155 1.01 1.315 2.02 ;
      RECT 1.155 2.02 3.845 2.18 ;
      RECT 1.155 2.18 1.315 2.795 ;
      RECT 1.155 5.185 1.315 6.55 ;
      RECT 1.535 2.415 1.825 2.44 ;
      RECT 1.535 2.44 2 2.625 ;
      RECT 1.61 4.475 1.82 4.5 ;
      RECT 1.61 4.66 1.82 4.765 ;
      RECT 1.635 5.07 1.795 5.69 ;
      RECT 1.635 5.69 1.955 5.775 ;
      RECT 1.635 5.775 2.245 5.985 ;
      RECT 1.635 5.985 1.955 6.07 ;
      RECT 1.635 6.07 1.795 6.55 ;
      RECT 1.825 2.625 2 2.805 ;
      RECT 1.84 2.805 2 3.28 ;
      RECT 2.485 5.315 2.695 5.605 ;
      RECT 2.51 4.28 2.67 5.315 ;
      RECT 2.51 5.605 2.67 7.06 ;
      RECT 2.795 0.735 3.085 0.76 ;
      RECT 2.795 0.76 3.48 0.92 ;
      RECT 2.795 0.92 3.085 0.945 ;
      RECT 2.85 4.895 3.06 5.185 ;
      RECT 2.875 5.185 3.035 6.55 ;
      RECT 3.215 4.515 3.505 4.54 ;
      RECT 3.215 4.54 3.515 4.725 ;
      RECT 3.295 2.375 3.505 2.665 ;
      RECT 3.32 0.5 3.48 0.76 ;
      RECT 3.32 2.665 3.48 3.28 ;
      RECT 3.33 6.575 3.54 6.865 ;
      RECT 3.355 4.725 3.515 6.575 ;
      RECT 3.66 0.695 3.87 0.985 ;
      RECT 3.66 2.795 3.87 2.86 ;
      RECT 3.66 2.86 4.325 3.02 ;
      RECT 3.66 3.02 3.87 3.085 ;
      RECT 3.685 0.985 3.845 2.02 ;
      RECT 3.685 2.18 3.845 2.49 ;
      RECT 4.06 4.475 4.27 4.765 ;
      RECT 4.085 4.765 4.245 6.55 ;
      RECT 4.165 1.01 4.325 1.055 ;
      RECT 4.165 1.055 4.475 1.155 ;
      RECT 4.165 1.155 4.765 1.34 ;
      RECT 4.165 2.02 4.765 2.205 ;
      RECT 4.165 2.205 4.475 2.305 ;
      RECT 4.165 2.305 4.325 2.86 ;
      RECT 4.425 5.315 4.635 5.38 ;
      RECT 4.425 5.38 5.875 5.54 ;
      RECT 4.425 5.54 4.635 5.605 ;
      RECT 4.425 6.155 4.635 6.445 ;
      RECT 4.45 4.28 4.61 4.33 ;
      RECT 4.45 4.33 4.975 4.475 ;
      RECT 4.45 4.475 5 4.49 ;
      RECT 4.45 4.49 4.61 4.54 ;
      RECT 4.45 6.445 4.61 7.06 ;
      RECT 4.475 1.34 4.765 1.365 ;
      RECT 4.475 1.995 4.765 2.02 ;
      RECT 4.79 4.49 5 4.765 ;
      RECT 4.815 5.07 4.975 5.38 ;
      RECT 4.815 6.22 5.34 6.38 ;
      RECT 4.815 6.38 4.975 6.55 ;
      RECT 5.015 1.115 5.225 1.405 ;
      RECT 5.04 0.5 5.2 1.115 ;
      RECT 5.04 1.405 5.2 3.28 ;
      RECT 5.155 4.895 5.365 5.185 ;
      RECT 5.155 6.575 5.365 6.865 ;
      RECT 5.18 4.28 5.34 4.895 ;
      RECT 5.18 5.54 5.34 6.22 ;
      RECT 5.18 6.865 5.34 7.06 ;
      RECT 5.38 1.955 5.59 2.245 ;
      RECT 5.405 1.01 5.565 1.955 ;
      RECT 5.405 2.245 5.565 2.49 ;
      RECT 5.665 5.315 5.875 5.38 ;
      RECT 5.665 5.54 5.875 5.605 ;
      RECT 5.69 4.28 5.85 4.515 ;
      RECT 5.69 4.515 6.025 4.7 ;
      RECT 5.69 5.8 7.09 5.96 ;
      RECT 5.69 5.96 5.85 7.06 ;
      RECT 5.735 2.835 6.025 3.045 ;
      RECT 5.735 4.7 6.025 4.725 ;
      RECT 5.745 0.695 5.955 0.985 ;
      RECT 5.745 1.535 5.955 1.6 ;
      RECT 5.745 1.6 6.295 1.76 ;
      RECT 5.745 1.76 5.955 1.825 ;
      RECT 5.77 0.5 5.93 0.695 ;
      RECT 5.77 3.045 5.93 3.28 ;
      RECT 6.055 5.07 6.215 5.38 ;
      RECT 6.055 5.38 6.865 5.54 ;
      RECT 6.055 6.22 6.445 6.405 ;
      RECT 6.055 6.405 6.215 6.55 ;
      RECT 6.135 1.01 6.295 1.18 ;
      RECT 6.135 1.18 7.17 1.34 ;
      RECT 6.135 1.34 6.295 1.6 ;
      RECT 6.135 1.76 6.295 2.49 ;
      RECT 6.155 6.195 6.445 6.22 ;
      RECT 6.575 1.995 6.865 2.02 ;
      RECT 6.575 2.02 7.535 2.18 ;
      RECT 6.575 2.18 6.865 2.205 ;
      RECT 6.575 5.355 6.865 5.38 ;
      RECT 6.575 5.54 6.865 5.565 ;
      RECT 6.905 6.155 7.115 6.445 ;
      RECT 6.93 4.28 7.09 4.515 ;
      RECT 6.93 4.515 7.285 4.7 ;
      RECT 6.93 5.96 7.09 6.155 ;
      RECT 6.93 6.445 7.09 7.06 ;
      RECT 6.985 0.695 7.195 0.985 ;
      RECT 6.985 2.375 7.195 2.665 ;
      RECT 6.995 4.7 7.285 4.725 ;
      RECT 6.995 4.935 7.285 4.96 ;
      RECT 6.995 4.96 7.455 5.145 ;
      RECT 7.01 0.5 7.17 0.695 ;
      RECT 7.01 1.34 7.17 1.6 ;
      RECT 7.01 1.6 8.775 1.76 ;
      RECT 7.01 2.665 7.17 2.86 ;
      RECT 7.01 2.86 7.56 3.02 ;
      RECT 7.01 3.02 7.17 3.28 ;
      RECT 7.285 5.145 7.455 5.325 ;
      RECT 7.295 5.325 7.455 6.55 ;
      RECT 7.35 1.115 7.56 1.405 ;
      RECT 7.35 2.795 7.56 2.86 ;
      RECT 7.35 3.02 7.56 3.085 ;
      RECT 7.375 0.93 7.535 1.115 ;
      RECT 7.375 2.18 7.535 2.49 ;
      RECT 7.635 5.735 7.845 6.025 ;
      RECT 7.635 6.575 7.845 6.865 ;
      RECT 7.66 4.28 7.82 5.735 ;
      RECT 7.66 6.025 7.82 6.575 ;
      RECT 7.66 6.865 7.82 7.06 ;
      RECT 7.715 1.955 7.925 2.245 ;
      RECT 7.74 0.5 7.9 1.155 ;
      RECT 7.74 1.155 8.125 1.34 ;
      RECT 7.74 2.245 7.9 3.28 ;
      RECT 7.835 1.34 8.125 1.365 ;
      RECT 8.025 5.07 8.185 5.12 ;
      RECT 8.025 5.12 8.55 5.28 ;
      RECT 8.025 5.28 8.185 5.33 ;
      RECT 8.225 0.695 8.435 0.985 ;
      RECT 8.25 0.5 8.41 0.695 ;
      RECT 8.25 1.76 8.41 2.02 ;
      RECT 8.25 2.02 8.965 2.205 ;
      RECT 8.25 2.205 8.955 2.23 ;
      RECT 8.25 2.23 8.775 2.44 ;
      RECT 8.25 2.86 8.8 3.02 ;
      RECT 8.25 3.02 8.41 3.28 ;
      RECT 8.365 6.575 8.575 6.865 ;
      RECT 8.39 4.28 8.55 4.33 ;
      RECT 8.39 4.33 9.28 4.49 ;
      RECT 8.39 4.49 8.55 4.54 ;
      RECT 8.39 5.28 8.55 5.51 ;
      RECT 8.39 5.51 9.28 5.67 ;
      RECT 8.39 6.865 8.55 7.06 ;
      RECT 8.59 2.795 8.8 2.86 ;
      RECT 8.59 3.02 8.8 3.085 ;
      RECT 8.615 1.01 8.775 1.6 ;
      RECT 8.615 2.44 8.775 2.49 ;
      RECT 8.675 1.995 8.965 2.02 ;
      RECT 8.73 4.49 8.94 4.765 ;
      RECT 9.095 6.575 9.305 6.865 ;
      RECT 9.12 4.28 9.28 4.33 ;
      RECT 9.12 4.49 9.28 4.54 ;
      RECT 9.12 5.67 9.28 5.8 ;
      RECT 9.12 5.8 12.445 5.96 ;
      RECT 9.12 6.865 9.28 7.06 ;
      RECT 9.465 0.695 9.675 0.985 ;
      RECT 9.485 4.5 10.01 4.66 ;
      RECT 9.485 4.66 9.805 4.7 ;
      RECT 9.485 5.07 9.645 5.38 ;
      RECT 9.485 5.38 10.545 5.54 ;
      RECT 9.49 0.5 9.65 0.695 ;
      RECT 9.49 0.985 9.65 3.28 ;
      RECT 9.515 4.7 9.805 4.725 ;
      RECT 9.83 1.115 10.04 1.405 ;
      RECT 9.85 4.28 10.01 4.5 ;
      RECT 9.855 1.01 10.015 1.115 ;
      RECT 9.855 1.405 10.015 2.49 ;
      RECT 10.335 5.315 10.545 5.38 ;
      RECT 10.335 5.54 10.545 5.605 ;
      RECT 10.335 6.575 10.545 6.865 ;
      RECT 10.36 4.28 10.52 5.315 ;
      RECT 10.36 6.865 10.52 7.06 ;
      RECT 10.7 4.475 10.91 4.765 ;
      RECT 10.725 4.765 10.885 5.12 ;
      RECT 10.725 5.12 12.08 5.28 ;
      RECT 10.725 5.28 10.885 5.33 ;
      RECT 10.73 0.5 10.89 1.6 ;
      RECT 10.73 1.6 11.485 1.76 ;
      RECT 10.73 1.76 10.89 3.28 ;
      RECT 11.07 2.795 11.28 3.085 ;
      RECT 11.095 1.01 11.255 1.06 ;
      RECT 11.095 1.06 11.985 1.22 ;
      RECT 11.095 1.22 11.255 1.27 ;
      RECT 11.095 2.23 11.255 2.28 ;
      RECT 11.095 2.28 11.985 2.44 ;
      RECT 11.095 2.44 11.255 2.795 ;
      RECT 11.195 1.575 11.485 1.6 ;
      RECT 11.195 1.76 11.485 1.785 ;
      RECT 11.715 5.28 12.08 5.315 ;
      RECT 11.825 1.01 11.985 1.06 ;
      RECT 11.825 1.22 11.985 2.02 ;
      RECT 11.825 2.02 13.225 2.18 ;
      RECT 11.825 2.18 11.985 2.28 ;
      RECT 11.825 2.44 11.985 2.49 ;
      RECT 11.895 5.315 12.105 5.605 ;
      RECT 11.92 5.07 12.08 5.12 ;
      RECT 12.035 2.835 12.325 2.86 ;
      RECT 12.035 2.86 12.35 3.045 ;
      RECT 12.165 1.115 12.375 1.405 ;
      RECT 12.19 0.5 12.35 1.115 ;
      RECT 12.19 3.045 12.35 3.28 ;
      RECT 12.285 4.28 12.445 5.8 ;
      RECT 12.285 5.96 12.445 7.06 ;
      RECT 12.77 5.315 12.98 5.605 ;
      RECT 12.77 6.155 12.98 6.445 ;
      RECT 12.795 4.28 12.955 5.315 ;
      RECT 12.795 6.445 12.955 7.06 ;
      RECT 12.875 1.155 13.225 1.34 ;
      RECT 12.875 1.34 13.165 1.365 ;
      RECT 13.065 1.01 13.225 1.155 ;
      RECT 13.065 2.18 13.225 2.49 ;
      RECT 13.135 4.475 13.345 4.765 ;
      RECT 13.16 4.765 13.32 6.55 ;
      RECT 13.52 0.695 13.73 0.985 ;
      RECT 13.545 0.985 13.705 2.49 ;
      RECT 13.715 4.935 14.005 4.96 ;
      RECT 13.715 4.96 14.05 5.145 ;
      RECT 13.715 6.195 14.005 6.22 ;
      RECT 13.715 6.22 14.05 6.405 ;
      RECT 13.89 5.145 14.05 5.33 ;
      RECT 13.89 6.405 14.05 6.55 ;
      RECT 14 1.115 14.21 1.405 ;
      RECT 14 2.375 14.21 2.695 ;
      RECT 14.025 0.93 14.185 1.115 ;
      RECT 14.025 2.23 14.185 2.375 ;
      RECT 14.135 4.515 14.425 4.54 ;
      RECT 14.135 4.54 15.01 4.7 ;
      RECT 14.135 4.7 14.425 4.725 ;
      RECT 14.345 5.315 14.555 5.605 ;
      RECT 14.365 0.695 14.575 0.76 ;
      RECT 14.365 0.76 15.79 0.92 ;
      RECT 14.365 0.92 14.575 0.985 ;
      RECT 14.365 1.535 14.575 1.6 ;
      RECT 14.365 1.6 15.06 1.76 ;
      RECT 14.365 1.76 14.575 1.825 ;
      RECT 14.37 5.07 14.53 5.315 ;
      RECT 14.37 5.605 14.53 6.55 ;
      RECT 14.39 0.5 14.55 0.695 ;
      RECT 14.39 3.02 14.55 3.07 ;
      RECT 14.39 3.07 15.06 3.23 ;
      RECT 14.39 3.23 14.55 3.28 ;
      RECT 14.85 4.7 15.01 6.55 ;
      RECT 14.9 1.76 15.06 2.28 ;
      RECT 14.9 2.28 15.425 2.44 ;
      RECT 14.9 2.86 15.45 3.02 ;
      RECT 14.9 3.02 15.06 3.07 ;
      RECT 14.9 3.23 15.06 3.28 ;
      RECT 15.19 6.575 15.4 6.865 ;
      RECT 15.215 4.28 15.375 5.8 ;
      RECT 15.215 5.8 17.245 5.96 ;
      RECT 15.215 5.96 15.375 6.575 ;
      RECT 15.215 6.865 15.375 7.06 ;
      RECT 15.24 1.535 15.45 1.825 ;
      RECT 15.24 2.795 15.45 2.86 ;
      RECT 15.24 3.02 15.45 3.085 ;
      RECT 15.265 0.92 15.425 1.535 ;
      RECT 15.265 2.23 15.425 2.28 ;
      RECT 15.265 2.44 15.425 2.49 ;
      RECT 15.605 1.115 15.815 1.405 ;
      RECT 15.63 0.5 15.79 0.76 ;
      RECT 15.63 1.405 15.79 2.86 ;
      RECT 15.63 2.86 16.545 3.02 ;
      RECT 15.63 3.02 15.79 3.28 ;
      RECT 15.97 2.375 16.18 2.665 ;
      RECT 15.995 1.01 16.155 1.18 ;
      RECT 15.995 1.18 16.885 1.34 ;
      RECT 15.995 1.6 16.885 1.76 ;
      RECT 15.995 1.76 16.155 2.375 ;
      RECT 16.335 0.695 16.545 0.985 ;
      RECT 16.335 2.795 16.545 2.86 ;
      RECT 16.335 3.02 16.545 3.085 ;
      RECT 16.36 0.5 16.52 0.695 ;
      RECT 16.36 3.085 16.52 3.28 ;
      RECT 16.695 4.475 16.905 4.54 ;
      RECT 16.695 4.54 17.245 4.7 ;
      RECT 16.695 4.7 16.905 4.765 ;
      RECT 16.695 5.315 16.905 5.605 ;
      RECT 16.7 1.955 16.91 2.245 ;
      RECT 16.72 5.07 16.88 5.315 ;
      RECT 16.725 1.01 16.885 1.18 ;
      RECT 16.725 1.34 16.885 1.6 ;
      RECT 16.725 2.245 16.885 2.49 ;
      RECT 17.065 1.115 17.275 1.18 ;
      RECT 17.065 1.18 18.125 1.34 ;
      RECT 17.065 1.34 17.275 1.405 ;
      RECT 17.085 4.28 17.245 4.54 ;
      RECT 17.085 4.7 17.245 4.96 ;
      RECT 17.085 4.96 19.285 5.12 ;
      RECT 17.085 5.38 17.785 5.54 ;
      RECT 17.085 5.54 17.245 5.8 ;
      RECT 17.085 6.34 18.265 6.5 ;
      RECT 17.085 6.5 17.245 7.06 ;
      RECT 17.09 0.5 17.25 1.115 ;
      RECT 17.09 2.28 18.125 2.44 ;
      RECT 17.09 2.44 17.25 3.28 ;
      RECT 17.495 5.355 17.785 5.38 ;
      RECT 17.495 5.54 17.785 5.565 ;
      RECT 17.94 2.795 18.15 2.86 ;
      RECT 17.94 2.86 18.605 3.02 ;
      RECT 17.94 3.02 18.15 3.085 ;
      RECT 17.965 1.01 18.125 1.18 ;
      RECT 17.965 1.34 18.125 2.28 ;
      RECT 17.965 2.44 18.125 2.49 ;
      RECT 18.105 4.28 18.265 4.96 ;
      RECT 18.105 5.12 18.265 6.34 ;
      RECT 18.105 6.5 18.265 7.06 ;
      RECT 18.445 1.01 18.605 1.18 ;
      RECT 18.445 1.18 18.97 1.34 ;
      RECT 18.445 2.02 18.97 2.18 ;
      RECT 18.445 2.18 18.605 2.86 ;
      RECT 18.785 0.695 18.995 0.985 ;
      RECT 18.785 2.375 18.995 2.665 ;
      RECT 18.81 0.5 18.97 0.695 ;
      RECT 18.81 1.34 18.97 2.02 ;
      RECT 18.81 2.665 18.97 3.28 ;
      RECT 19.125 4.28 19.285 4.96 ;
      RECT 19.125 5.12 19.285 7.06 ;
      RECT 19.465 6.155 19.675 6.445 ;
      RECT 19.49 6.445 19.65 6.63 ;
    LAYER Metal2 ;
      RECT 1.09 2.84 1.38 3.04 ;
      RECT 1.09 4.94 3.1 5.14 ;
      RECT 1.16 3.04 1.36 4.94 ;
      RECT 1.535 0.74 1.825 0.94 ;
      RECT 1.535 2.42 1.825 2.62 ;
      RECT 1.57 4.52 2.62 4.72 ;
      RECT 1.58 0.94 1.78 2.42 ;
      RECT 1.955 5.78 5.56 5.98 ;
      RECT 2.42 1.58 3.1 1.78 ;
      RECT 2.42 1.78 2.62 4.52 ;
      RECT 2.445 5.36 4.675 5.56 ;
      RECT 2.795 0.74 3.085 0.94 ;
      RECT 2.84 0.94 3.04 1.16 ;
      RECT 2.84 1.16 3.88 1.36 ;
      RECT 3.215 4.52 3.505 4.72 ;
      RECT 3.255 2.42 5.56 2.62 ;
      RECT 3.26 2.84 3.91 3.04 ;
      RECT 3.26 3.04 3.46 4.52 ;
      RECT 3.29 6.62 4.765 6.82 ;
      RECT 3.62 0.74 5.405 0.94 ;
      RECT 3.68 1.36 3.88 2.42 ;
      RECT 4.02 4.52 4.39 4.91 ;
      RECT 4.385 6.2 5.105 6.4 ;
      RECT 4.475 1.16 4.765 1.36 ;
      RECT 4.475 2 4.765 2.2 ;
      RECT 4.52 1.36 4.72 2 ;
      RECT 4.75 4.52 7.285 4.72 ;
      RECT 4.94 4.94 5.405 5.14 ;
      RECT 4.94 5.14 5.14 5.78 ;
      RECT 4.975 1.16 5.995 1.36 ;
      RECT 5.115 6.62 7.885 6.82 ;
      RECT 5.315 1.58 6.035 1.78 ;
      RECT 5.34 2 6.865 2.2 ;
      RECT 5.36 2.2 5.56 2.42 ;
      RECT 5.36 5.98 5.56 6.62 ;
      RECT 5.625 5.36 5.98 5.56 ;
      RECT 5.705 0.74 8.475 0.94 ;
      RECT 5.735 2.84 6.025 3.04 ;
      RECT 5.78 2.42 7.235 2.62 ;
      RECT 5.78 2.62 5.98 2.84 ;
      RECT 5.78 4.94 7.285 5.14 ;
      RECT 5.78 5.14 5.98 5.36 ;
      RECT 6.155 6.2 6.445 6.4 ;
      RECT 6.2 5.36 8.08 5.56 ;
      RECT 6.2 5.56 6.4 6.2 ;
      RECT 6.62 1.58 7.24 1.78 ;
      RECT 6.62 1.78 6.82 2 ;
      RECT 6.865 6.2 7.585 6.4 ;
      RECT 6.88 2.84 7.6 3.04 ;
      RECT 7.04 1.16 7.6 1.36 ;
      RECT 7.04 1.36 7.24 1.58 ;
      RECT 7.245 5.78 7.965 5.98 ;
      RECT 7.595 4.52 8.08 4.72 ;
      RECT 7.675 2 8.08 2.2 ;
      RECT 7.835 1.16 11.485 1.36 ;
      RECT 7.88 1.36 8.08 2 ;
      RECT 7.88 2.42 8.84 2.62 ;
      RECT 7.88 2.62 8.08 4.52 ;
      RECT 7.88 4.72 8.08 5.36 ;
      RECT 8.3 4.52 8.98 4.72 ;
      RECT 8.3 4.72 8.5 6.62 ;
      RECT 8.3 6.62 8.615 6.82 ;
      RECT 8.325 2.84 9.045 3.04 ;
      RECT 8.675 2 9.34 2.2 ;
      RECT 9.055 6.62 9.345 6.82 ;
      RECT 9.14 2.2 9.34 2.42 ;
      RECT 9.14 2.42 10.18 2.62 ;
      RECT 9.14 5.36 9.76 5.56 ;
      RECT 9.14 5.56 9.34 6.62 ;
      RECT 9.425 0.74 13.77 0.94 ;
      RECT 9.515 4.52 9.805 4.72 ;
      RECT 9.56 4.72 9.76 5.36 ;
      RECT 9.98 2.62 10.18 2.84 ;
      RECT 9.98 2.84 10.585 3.04 ;
      RECT 9.98 5.36 10.585 5.56 ;
      RECT 9.98 5.56 10.18 6.62 ;
      RECT 9.98 6.62 13.54 6.82 ;
      RECT 10.66 4.52 11.02 4.72 ;
      RECT 10.765 1.58 11.485 1.78 ;
      RECT 10.775 5.78 11.065 5.98 ;
      RECT 10.82 2.84 11.32 3.04 ;
      RECT 10.82 3.04 11.02 4.52 ;
      RECT 10.82 5.36 11.44 5.56 ;
      RECT 10.82 5.56 11.02 5.78 ;
      RECT 11.24 4.52 13.385 4.72 ;
      RECT 11.24 4.72 11.44 5.36 ;
      RECT 11.855 5.36 12.28 5.56 ;
      RECT 11.855 6.2 12.28 6.4 ;
      RECT 12.035 2.84 12.325 3.04 ;
      RECT 12.08 1.16 12.415 1.36 ;
      RECT 12.08 1.36 12.28 2 ;
      RECT 12.08 2 12.745 2.2 ;
      RECT 12.08 2.2 12.28 2.84 ;
      RECT 12.08 4.94 16.06 5.14 ;
      RECT 12.08 5.14 12.28 5.36 ;
      RECT 12.08 5.56 12.28 6.2 ;
      RECT 12.73 2.42 15.125 2.62 ;
      RECT 12.73 5.36 14.595 5.56 ;
      RECT 12.73 6.2 13.12 6.4 ;
      RECT 12.875 1.16 13.165 1.36 ;
      RECT 12.875 1.58 13.165 1.78 ;
      RECT 12.92 1.36 13.12 1.58 ;
      RECT 12.92 5.56 13.12 6.2 ;
      RECT 13.34 6.2 14.005 6.4 ;
      RECT 13.34 6.4 13.54 6.62 ;
      RECT 13.48 2.84 14.38 3.04 ;
      RECT 13.76 1.16 14.25 1.36 ;
      RECT 13.76 1.36 13.96 2.42 ;
      RECT 13.825 6.62 15.44 6.82 ;
      RECT 14.135 4.52 14.425 4.72 ;
      RECT 14.18 3.04 14.38 4.52 ;
      RECT 14.325 0.74 15.045 0.94 ;
      RECT 14.325 1.58 14.615 2.08 ;
      RECT 15.2 1.58 15.64 1.78 ;
      RECT 15.2 2.84 15.64 3.04 ;
      RECT 15.44 1.78 15.64 2.84 ;
      RECT 15.565 1.16 16.06 1.36 ;
      RECT 15.86 0.74 16.585 0.94 ;
      RECT 15.86 0.94 16.06 1.16 ;
      RECT 15.86 2.42 16.22 2.62 ;
      RECT 15.86 2.62 16.06 4.94 ;
      RECT 15.93 2 16.95 2.2 ;
      RECT 16.295 1.16 17.315 1.36 ;
      RECT 16.295 2.84 16.9 3.04 ;
      RECT 16.295 4.52 16.945 4.72 ;
      RECT 16.655 2.42 19.035 2.62 ;
      RECT 16.655 5.36 16.945 5.56 ;
      RECT 16.655 6.2 19.715 6.4 ;
      RECT 16.7 3.04 16.9 4.52 ;
      RECT 16.7 5.56 16.9 6.2 ;
      RECT 17.495 5.36 17.785 5.56 ;
      RECT 17.54 2.84 18.19 3.04 ;
      RECT 17.54 3.04 17.74 5.36 ;
      RECT 18.745 0.74 19.035 0.94 ;
      RECT 18.8 0.94 19 2.42 ;
    LAYER Metal3 ;
      RECT 2.81 1.58 5.605 1.78 ;
      RECT 4.1 4.52 7.885 4.72 ;
      RECT 4.385 6.2 7.155 6.4 ;
      RECT 4.475 6.62 14.115 6.82 ;
      RECT 5.115 0.74 14.615 0.94 ;
      RECT 5.705 1.16 8.125 1.36 ;
      RECT 7.31 2.84 8.615 3.04 ;
      RECT 7.675 5.78 11.065 5.98 ;
      RECT 8.55 2.42 13.02 2.62 ;
      RECT 8.69 4.52 16.585 4.72 ;
      RECT 10.295 2.84 13.77 3.04 ;
      RECT 11.195 1.16 16.585 1.36 ;
      RECT 11.195 1.58 14.615 1.78 ;
      RECT 12.455 2 16.22 2.2 ;
      RECT 14.835 2.42 16.945 2.62 ;
  END
END dnu_dlhq_1

END LIBRARY

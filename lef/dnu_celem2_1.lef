# LEF abstract of dnu_celem2_1, written by dnu.layout.lef from its GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dnu_celem2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dnu_celem2_1 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dnu_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 4.44 2.96 6.99 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1482 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 1.01 3.44 2.49 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1482 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.01 2.96 2.49 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.79 2.6 0.95 3.56 ;
        RECT 2.29 4 2.45 4.7 ;
        RECT 3.31 4 3.47 4.7 ;
        RECT 3.85 2.68 4.01 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.79 0.22 0.95 0.9 ;
        RECT 3.85 0.22 4.01 0.78 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 4.8 7.78 ;
        RECT 2.29 6.73 2.45 7.34 ;
        RECT 3.31 6.73 3.47 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.335 1.605 1.545 1.895 ;
      RECT 1.335 5.665 1.545 5.73 ;
      RECT 1.335 5.73 1.94 5.89 ;
      RECT 1.335 5.89 1.545 5.955 ;
      RECT 1.36 1.01 1.52 1.605 ;
      RECT 1.36 1.895 1.52 2.49 ;
      RECT 1.78 4.44 1.94 5.73 ;
      RECT 1.78 5.89 1.94 6.99 ;
      RECT 2.295 0.995 2.505 1.285 ;
      RECT 2.295 5.665 2.505 5.955 ;
      RECT 2.32 0.64 2.48 0.995 ;
      RECT 2.32 1.285 2.48 2.86 ;
      RECT 2.32 5.07 2.48 5.665 ;
      RECT 2.32 5.955 2.48 6.55 ;
    LAYER Metal2 ;
      RECT 1.34 1.605 1.54 5.955 ;
      RECT 2.3 0.995 2.5 5.955 ;
  END
END dnu_celem2_1

END LIBRARY

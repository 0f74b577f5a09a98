# LEF abstract of dnu_cgcelem2_1, written by dnu.layout.lef from its GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dnu_cgcelem2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dnu_cgcelem2_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dnu_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6099 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 0.52 3.44 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1482 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.01 2.48 2.49 ;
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
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.805 2 1.965 ;
        RECT 1.335 1.965 1.545 2.095 ;
        RECT 1.36 2.095 1.52 2.49 ;
        RECT 1.84 1.965 2 2.49 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.515 2.9 1.675 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.515 0.22 1.675 0.78 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.995 0.52 1.155 1.465 ;
      RECT 0.995 1.465 2 1.625 ;
      RECT 0.995 1.625 1.155 3.16 ;
      RECT 1.335 0.995 1.65 1.285 ;
      RECT 1.84 1.01 2 1.465 ;
    LAYER Metal2 ;
      RECT 1.34 0.995 1.54 2.095 ;
  END
END dnu_cgcelem2_1

END LIBRARY

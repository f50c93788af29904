# written by layout/lef.py from the cell's layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isf_dly400_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isf_dly400_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.38 0.37 2.02 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.97 0.81 4.19 2.9 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.12 0.22 1.28 1.2 ;
      RECT 3.46 0.22 3.62 1.07 ;
      RECT 0.55 0.94 0.71 2.46 ;
      RECT 2.11 0.94 2.27 2.46 ;
      RECT 2.62 0.94 2.78 2.46 ;
      RECT 0.71 1.38 1.44 1.54 ;
      RECT 2.78 1.38 3.78 1.54 ;
      RECT 2.27 1.86 2.43 2.02 ;
      RECT 1.12 2.2 1.28 3.56 ;
      RECT 3.46 2.3 3.62 3.56 ;
  END
END isf_dly400_1

END LIBRARY

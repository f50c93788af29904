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
        RECT 0.235 1.38 0.395 2.07 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.925 0.81 4.085 2.9 ;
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
      RECT 1.145 0.22 1.305 1.2 ;
      RECT 3.415 0.22 3.575 1.07 ;
      RECT 0.575 0.94 0.735 2.46 ;
      RECT 2.065 0.94 2.225 2.46 ;
      RECT 2.575 0.94 2.735 2.46 ;
      RECT 0.735 1.38 1.465 1.54 ;
      RECT 2.735 1.38 3.735 1.54 ;
      RECT 2.225 1.86 2.385 2.02 ;
      RECT 1.145 2.2 1.305 3.56 ;
      RECT 3.415 2.3 3.575 3.56 ;
  END
END isf_dly400_1

END LIBRARY

# written by layout/lef.py from the cell's layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isf_dly200_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isf_dly200_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.72 1.26 2.02 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 0.81 3.605 2.9 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.75 0.22 0.91 1.2 ;
      RECT 2.54 0.22 2.7 1.07 ;
      RECT 0.18 0.94 0.34 2.46 ;
      RECT 1.44 0.94 1.6 2.46 ;
      RECT 1.95 0.94 2.11 2.46 ;
      RECT 0.34 1.38 1.07 1.54 ;
      RECT 2.11 1.38 2.86 1.54 ;
      RECT 1.6 1.86 1.76 2.02 ;
      RECT 0.75 2.2 0.91 3.56 ;
      RECT 2.54 2.3 2.7 3.56 ;
  END
END isf_dly200_1

END LIBRARY

# written by layout/lef.py from the cell's layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isf_dly400_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isf_dly400_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.38 0.57 2.02 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.11 0.81 4.71 2.9 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 1.2 ;
      RECT 2.25 0.22 2.41 1.2 ;
      RECT 3.6 0.22 3.76 1.07 ;
      RECT 0.75 0.94 0.91 2.46 ;
      RECT 1.26 0.94 1.42 2.46 ;
      RECT 3.09 0.94 3.25 2.46 ;
      RECT 1.42 1.38 2.57 1.54 ;
      RECT 3.25 1.38 3.81 1.54 ;
      RECT 0.91 1.86 1.07 2.02 ;
      RECT 0.18 2.2 0.34 3.56 ;
      RECT 2.25 2.2 2.41 3.56 ;
      RECT 3.6 2.3 3.76 3.56 ;
  END
END isf_dly400_1

END LIBRARY

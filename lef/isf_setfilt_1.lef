# written by layout/lef.py from the cell's layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isf_setfilt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isf_setfilt_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 1.38 0.57 2.02 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.635 0.55 7.925 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 1.2 ;
      RECT 3.4 0.22 3.56 1.2 ;
      RECT 6.73 0.22 6.89 2.46 ;
      RECT 7.24 0.22 7.4 1.15 ;
      RECT 3.97 0.44 5.05 0.6 ;
      RECT 5.05 0.44 5.21 1.2 ;
      RECT 3.97 0.6 4.13 1.2 ;
      RECT 0.75 0.94 0.91 2.46 ;
      RECT 1.26 0.94 1.42 2.46 ;
      RECT 4.54 0.94 4.7 2.46 ;
      RECT 6.39 0.94 6.55 3.56 ;
      RECT 1.42 1.38 3.72 1.54 ;
      RECT 0.91 1.86 1.07 2.02 ;
      RECT 4.7 1.86 4.86 2.02 ;
      RECT 0.18 2.2 0.34 3.56 ;
      RECT 3.4 2.2 3.56 3.56 ;
      RECT 3.97 2.2 4.13 3.18 ;
      RECT 5.05 2.2 5.21 3.34 ;
      RECT 7.24 2.27 7.4 3.56 ;
      RECT 3.97 3.18 5.05 3.34 ;
  END
END isf_setfilt_1

END LIBRARY

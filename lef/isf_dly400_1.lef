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
        RECT 0.52 1.72 1.49 2.02 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.53 0.81 4.085 2.9 ;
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
      RECT 0.75 0.22 0.91 1.2 ;
      RECT 3.02 0.22 3.18 1.07 ;
      RECT 0.18 0.94 0.34 2.46 ;
      RECT 1.67 0.94 1.83 2.46 ;
      RECT 2.18 0.94 2.34 2.46 ;
      RECT 0.34 1.38 1.07 1.54 ;
      RECT 2.34 1.38 3.34 1.54 ;
      RECT 1.83 1.86 1.99 2.02 ;
      RECT 0.75 2.2 0.91 3.56 ;
      RECT 3.02 2.3 3.18 3.56 ;
  END
END isf_dly400_1

END LIBRARY

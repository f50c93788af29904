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
        RECT 0.235 1.38 0.395 2.07 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 0.81 3.605 2.9 ;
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
      RECT 1.145 0.22 1.305 1.2 ;
      RECT 2.935 0.22 3.095 1.07 ;
      RECT 0.575 0.94 0.735 2.46 ;
      RECT 1.835 0.94 1.995 2.46 ;
      RECT 2.345 0.94 2.505 2.46 ;
      RECT 0.735 1.38 1.465 1.54 ;
      RECT 2.505 1.38 3.255 1.54 ;
      RECT 1.995 1.86 2.155 2.02 ;
      RECT 1.145 2.2 1.305 3.56 ;
      RECT 2.935 2.3 3.095 3.56 ;
  END
END isf_dly200_1

END LIBRARY

# written by layout/lef.py from the cell's layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isf_dlhq_rh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isf_dlhq_rh_1 0 0 ;
  SIZE 26.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.117 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 2.87 0.445 3.34 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.455 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 0.44 0.445 0.91 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.87 0.81 21.135 2.9 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 26.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.415 0.22 1.575 1.2 ;
      RECT 4.005 0.22 4.165 1.2 ;
      RECT 6.045 0.22 6.205 1.2 ;
      RECT 8.745 0.22 8.905 1.2 ;
      RECT 10.02 0.22 10.18 1.125 ;
      RECT 13.04 0.22 13.2 1.2 ;
      RECT 13.55 0.22 13.71 1.125 ;
      RECT 15.78 0.22 15.94 1.2 ;
      RECT 19.85 0.22 20.01 2.46 ;
      RECT 20.36 0.22 20.52 1.07 ;
      RECT 22.42 0.22 22.58 1.2 ;
      RECT 25.01 0.22 25.17 1.2 ;
      RECT 16.72 0.44 18.17 0.6 ;
      RECT 18.17 0.44 18.33 1.2 ;
      RECT 5.255 0.495 5.465 0.785 ;
      RECT 7.86 0.495 8.07 1.59 ;
      RECT 11.345 0.495 11.555 1.59 ;
      RECT 12.25 0.495 12.46 0.785 ;
      RECT 14.875 0.495 15.085 1.59 ;
      RECT 16.72 0.6 16.88 1.2 ;
      RECT 0.65 0.635 0.81 0.905 ;
      RECT 9.51 0.635 9.67 0.905 ;
      RECT 25.775 0.635 25.935 0.905 ;
      RECT 5.28 0.785 5.44 3.025 ;
      RECT 12.275 0.785 12.435 2.46 ;
      RECT 11.765 0.865 11.925 2.615 ;
      RECT 15.27 0.865 15.43 1.38 ;
      RECT 0.625 0.905 0.835 1.195 ;
      RECT 3.12 0.905 3.33 1.59 ;
      RECT 9.485 0.905 9.695 1.195 ;
      RECT 14.385 0.905 14.595 1.59 ;
      RECT 23.255 0.905 23.465 1.59 ;
      RECT 25.75 0.905 25.96 1.195 ;
      RECT 1.985 0.94 2.145 2.46 ;
      RECT 2.75 0.94 2.91 2.205 ;
      RECT 4.77 0.94 4.93 2.46 ;
      RECT 6.615 0.94 6.775 2.46 ;
      RECT 7.49 0.94 7.65 3.025 ;
      RECT 17.66 0.94 17.82 2.46 ;
      RECT 19.51 0.94 19.67 3.56 ;
      RECT 21.38 0.94 21.54 1.38 ;
      RECT 23.675 0.94 23.835 2.205 ;
      RECT 24.44 0.94 24.6 2.46 ;
      RECT 3.61 1.16 3.82 1.38 ;
      RECT 8.35 1.16 8.56 1.38 ;
      RECT 22.765 1.16 22.975 1.59 ;
      RECT 13.895 1.175 14.105 1.605 ;
      RECT 0.65 1.195 0.81 2.615 ;
      RECT 9.51 1.195 9.67 2.46 ;
      RECT 25.775 1.195 25.935 2.615 ;
      RECT 4.745 1.315 4.77 1.605 ;
      RECT 4.93 1.315 4.955 1.605 ;
      RECT 3.61 1.38 4.745 1.54 ;
      RECT 8.35 1.38 9.51 1.54 ;
      RECT 15.27 1.38 17.66 1.54 ;
      RECT 21.38 1.38 22.765 1.54 ;
      RECT 3.61 1.54 3.82 1.59 ;
      RECT 8.35 1.54 8.56 1.59 ;
      RECT 15.27 1.54 15.43 2.88 ;
      RECT 21.38 1.54 21.54 2.615 ;
      RECT 1.02 1.795 1.23 2.225 ;
      RECT 3.12 1.795 3.33 2.225 ;
      RECT 5.65 1.795 5.86 2.225 ;
      RECT 7.86 1.795 8.07 2.225 ;
      RECT 11.345 1.795 11.555 2.225 ;
      RECT 12.645 1.795 12.855 2.225 ;
      RECT 14.875 1.795 15.085 2.225 ;
      RECT 23.255 1.795 23.465 2.225 ;
      RECT 25.355 1.795 25.565 2.225 ;
      RECT 2.33 1.81 2.54 2.905 ;
      RECT 4.35 1.81 4.56 2.495 ;
      RECT 6.96 1.81 7.17 3.315 ;
      RECT 9.09 1.81 9.3 3.315 ;
      RECT 10.365 1.81 10.575 2.495 ;
      RECT 10.855 1.81 11.065 3.315 ;
      RECT 16.225 1.81 16.435 2.905 ;
      RECT 21.875 1.81 22.085 2.495 ;
      RECT 24.045 1.81 24.255 2.905 ;
      RECT 17.82 1.86 17.98 2.02 ;
      RECT 1.415 2.2 1.575 3.56 ;
      RECT 4.005 2.2 4.165 3.56 ;
      RECT 6.045 2.2 6.205 3.56 ;
      RECT 8.745 2.2 8.905 3.56 ;
      RECT 13.04 2.2 13.2 3.56 ;
      RECT 15.78 2.2 15.94 3.56 ;
      RECT 16.72 2.2 16.88 3.18 ;
      RECT 18.17 2.2 18.33 3.34 ;
      RECT 22.42 2.2 22.58 3.56 ;
      RECT 25.01 2.2 25.17 3.56 ;
      RECT 2.725 2.205 2.935 2.495 ;
      RECT 23.65 2.205 23.86 2.495 ;
      RECT 13.55 2.28 13.71 3.56 ;
      RECT 20.36 2.3 20.52 3.56 ;
      RECT 10.02 2.35 10.18 3.56 ;
      RECT 2.75 2.495 2.91 2.765 ;
      RECT 23.675 2.495 23.835 2.765 ;
      RECT 0.625 2.615 0.835 2.905 ;
      RECT 11.74 2.615 11.95 2.905 ;
      RECT 21.355 2.615 21.565 2.905 ;
      RECT 25.75 2.615 25.96 2.905 ;
      RECT 11.765 2.905 11.925 2.915 ;
      RECT 5.255 3.025 5.465 3.315 ;
      RECT 7.465 3.025 7.675 3.315 ;
      RECT 16.72 3.18 18.17 3.34 ;
    LAYER Metal2 ;
      RECT 5.215 0.54 8.11 0.74 ;
      RECT 11.305 0.54 15.125 0.74 ;
      RECT 0.585 0.95 3.37 1.15 ;
      RECT 9.445 0.95 14.635 1.15 ;
      RECT 23.215 0.95 26 1.15 ;
      RECT 4.705 1.36 14.145 1.56 ;
      RECT 0.98 1.84 3.37 2.04 ;
      RECT 5.61 1.84 8.11 2.04 ;
      RECT 11.305 1.84 25.605 2.04 ;
      RECT 2.685 2.25 10.615 2.45 ;
      RECT 21.835 2.25 23.9 2.45 ;
      RECT 0.585 2.66 2.58 2.86 ;
      RECT 11.7 2.66 21.605 2.86 ;
      RECT 24.005 2.66 26 2.86 ;
      RECT 5.215 3.07 7.21 3.27 ;
      RECT 7.425 3.07 11.105 3.27 ;
  END
END isf_dlhq_rh_1

END LIBRARY

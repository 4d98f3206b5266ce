# dor8_1: written by fendo.lef from the finished layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dor8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dor8_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.17 2.01 2.63 2.82 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 2.01 3.23 3.38 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.45 1.73 3.83 3.38 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.05 1.73 4.43 3.38 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.65 1.73 5.03 3.38 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.25 1.73 5.63 3.38 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.85 1.73 6.23 3.38 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.45 1.73 6.83 3.38 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.57 1.73 1.99 2.62 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 0.63 0.45 0.93 ;
        RECT 0.22 0.93 0.38 2.02 ;
        RECT 1.05 1.95 1.35 2.25 ;
        RECT 0.22 2.02 1.05 2.18 ;
        RECT 0.22 2.18 0.38 2.4 ;
        RECT 0.15 2.4 0.45 2.7 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.75 3 1.05 3.3 ;
        RECT 1.95 3 2.25 3.3 ;
        RECT 0.82 3.3 0.98 3.56 ;
        RECT 2.02 3.3 2.18 3.56 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.82 0.22 0.98 0.48 ;
        RECT 0.75 0.48 1.05 0.55 ;
        RECT 1.35 0.48 1.65 0.78 ;
        RECT 0.75 0.55 1.35 0.71 ;
        RECT 0.75 0.71 1.05 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.83 0.4 7.05 0.78 ;
      RECT 1.95 0.78 7.05 0.98 ;
      RECT 0.75 0.96 1.05 1.39 ;
      RECT 1.95 0.98 6.98 1.39 ;
      RECT 0.75 1.39 3.22 1.495 ;
      RECT 3.22 1.39 6.98 1.55 ;
      RECT 0.75 1.495 3.215 1.55 ;
      RECT 0.75 1.55 1.05 1.62 ;
      RECT 2.55 1.55 2.85 1.83 ;
      RECT 1.35 2.8 1.65 3 ;
      RECT 1.23 3 1.77 3.38 ;
    LAYER Via1 ;
      RECT 5.005 0.735 5.195 0.925 ;
      RECT 2.005 0.745 2.195 0.935 ;
      RECT 3.805 0.745 3.995 0.935 ;
      RECT 6.205 0.745 6.395 0.935 ;
      RECT 3.205 0.895 3.395 1.085 ;
      RECT 0.805 1.375 0.995 1.565 ;
      RECT 2.605 1.585 2.795 1.775 ;
      RECT 1.405 2.855 1.595 3.045 ;
    LAYER Metal2 ;
      RECT 3.8 0.68 5.25 0.69 ;
      RECT 1.95 0.69 2.25 0.89 ;
      RECT 3.75 0.69 5.25 0.74 ;
      RECT 6.15 0.69 6.45 0.84 ;
      RECT 2.25 0.74 2.5 0.89 ;
      RECT 3.75 0.74 6.15 0.84 ;
      RECT 3.15 0.84 4.95 0.88 ;
      RECT 4.95 0.84 6.15 0.94 ;
      RECT 6.15 0.84 6.45 0.99 ;
      RECT 3.15 0.88 3.8 0.99 ;
      RECT 3.8 0.88 4.05 0.99 ;
      RECT 1.95 0.89 3.15 0.99 ;
      RECT 4.95 0.94 5.25 0.98 ;
      RECT 2.3 0.99 3.8 1.09 ;
      RECT 3.8 0.99 4 1.78 ;
      RECT 2.55 1.09 3.8 1.465 ;
      RECT 0.75 1.32 1.05 1.62 ;
      RECT 2.55 1.465 3.185 1.58 ;
      RECT 2.55 1.58 2.85 1.83 ;
      RECT 2.85 1.58 3.8 1.78 ;
      RECT 0.8 1.62 1 2.8 ;
      RECT 0.8 2.8 1.305 2.85 ;
      RECT 1.35 2.8 1.65 3.1 ;
      RECT 0.8 2.85 1.35 3.05 ;
  END
END dor8_1

END LIBRARY

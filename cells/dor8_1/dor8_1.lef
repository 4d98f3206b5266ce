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
    PORT
      LAYER Metal1 ;
        RECT 5.025 1.95 5.325 2.25 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.505 1.95 2.805 2.25 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.875 1.53 2.175 1.83 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.395 1.95 4.695 2.25 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.135 1.95 3.435 2.25 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.765 1.95 4.065 2.25 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.6 1.32 6.9 1.62 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.95 5.955 2.25 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 1.53 1.545 1.83 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0.68 0.6 0.98 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 0.22 1.16 0.48 ;
      RECT 0.93 0.48 1.23 0.78 ;
      RECT 1.56 0.68 1.86 0.98 ;
      RECT 2.19 0.68 2.49 0.98 ;
      RECT 2.82 0.68 3.12 0.98 ;
      RECT 3.45 0.68 3.75 0.98 ;
      RECT 4.08 0.68 4.38 0.98 ;
      RECT 4.71 0.68 5.01 0.98 ;
      RECT 5.34 0.68 5.64 0.98 ;
      RECT 5.97 0.68 6.27 0.98 ;
      RECT 6.6 0.68 6.9 0.98 ;
      RECT 2.89 0.98 3.05 1.39 ;
      RECT 4.15 0.98 4.31 1.39 ;
      RECT 5.41 0.98 5.57 1.32 ;
      RECT 5.34 1.32 5.64 1.62 ;
      RECT 2.89 1.39 5.34 1.55 ;
      RECT 0.615 1.53 0.915 1.83 ;
      RECT 0.37 1.6 0.615 1.74 ;
      RECT 0.3 1.74 0.615 1.83 ;
      RECT 0.3 1.83 0.6 2.04 ;
      RECT 0.93 2.16 1.23 2.23 ;
      RECT 1.875 2.16 2.175 2.37 ;
      RECT 0.93 2.23 1.875 2.37 ;
      RECT 0.3 2.3 0.6 2.37 ;
      RECT 0.3 2.37 1.875 2.39 ;
      RECT 1.875 2.37 2.175 2.46 ;
      RECT 0.3 2.39 0.6 2.6 ;
      RECT 0.6 2.39 1.23 2.46 ;
      RECT 0.6 2.46 1.16 2.53 ;
      RECT 1.56 2.8 1.86 3.1 ;
      RECT 0.93 3 1.23 3.3 ;
      RECT 2.19 3 2.49 3.3 ;
      RECT 1 3.3 1.16 3.56 ;
      RECT 2.26 3.3 2.42 3.56 ;
    LAYER Metal2 ;
      RECT 1.61 0.11 6.65 0.31 ;
      RECT 6.65 0.11 6.85 0.68 ;
      RECT 1.61 0.31 1.81 0.68 ;
      RECT 0.3 0.68 0.6 0.93 ;
      RECT 1.56 0.68 1.86 0.98 ;
      RECT 2.19 0.68 2.49 0.73 ;
      RECT 3.45 0.68 3.75 0.73 ;
      RECT 4.71 0.68 5.01 0.73 ;
      RECT 5.97 0.68 6.27 0.98 ;
      RECT 6.6 0.68 6.9 0.98 ;
      RECT 0.6 0.73 1.18 0.93 ;
      RECT 2.19 0.73 5.97 0.93 ;
      RECT 0.3 0.93 0.6 0.98 ;
      RECT 0.98 0.93 1.18 2.16 ;
      RECT 2.19 0.93 2.755 0.98 ;
      RECT 3.45 0.93 3.75 0.98 ;
      RECT 4.71 0.93 5.01 0.98 ;
      RECT 2.555 0.98 2.755 3.05 ;
      RECT 6.65 0.98 6.85 1.57 ;
      RECT 5.34 1.32 5.64 1.37 ;
      RECT 5.34 1.37 5.64 1.62 ;
      RECT 5.64 1.37 6.65 1.57 ;
      RECT 0.3 1.74 0.6 2.04 ;
      RECT 0.35 2.04 0.55 2.85 ;
      RECT 0.93 2.16 1.23 2.46 ;
      RECT 1.56 2.8 1.86 2.85 ;
      RECT 0.35 2.85 2.555 3.05 ;
      RECT 1.56 3.05 1.86 3.1 ;
  END
END dor8_1

END LIBRARY

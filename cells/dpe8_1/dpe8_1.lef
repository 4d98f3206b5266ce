# dpe8_1: written by fendo.lef from the finished layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dpe8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dpe8_1 0 0 ;
  SIZE 44.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.07 1.32 2.37 1.62 ;
        RECT 1.24 1.39 2.07 1.55 ;
        RECT 1.24 1.55 1.4 1.97 ;
        RECT 0.57 1.74 0.87 1.81 ;
        RECT 0.57 1.81 0.87 2.04 ;
        RECT 0.87 1.81 1.24 1.97 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.59 2.64 6.05 3.38 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.59 2.64 12.05 3.38 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.59 2.64 18.05 3.38 ;
    END
  END P3
  PIN P4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.59 2.64 24.05 3.38 ;
    END
  END P4
  PIN P5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.59 2.64 30.05 3.38 ;
    END
  END P5
  PIN P6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 35.59 2.64 36.05 3.38 ;
    END
  END P6
  PIN P7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 41.59 1.17 42.05 1.98 ;
    END
  END P7
  PIN LA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.99 2.64 5.41 3.38 ;
    END
  END LA
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6058 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.17 1.11 7.47 1.41 ;
        RECT 13.17 1.11 13.47 1.41 ;
        RECT 19.17 1.11 19.47 1.41 ;
        RECT 25.17 1.11 25.47 1.41 ;
        RECT 31.17 1.11 31.47 1.41 ;
        RECT 37.17 1.11 37.47 1.41 ;
        RECT 3.57 1.74 3.87 1.97 ;
        RECT 3.87 1.81 4.24 1.97 ;
        RECT 4.24 1.81 4.4 2.23 ;
        RECT 3.57 1.97 3.87 2.04 ;
        RECT 5.07 2.16 6.27 2.46 ;
        RECT 11.07 2.16 12.27 2.46 ;
        RECT 17.07 2.16 18.27 2.46 ;
        RECT 23.07 2.16 24.27 2.46 ;
        RECT 29.07 2.16 30.27 2.46 ;
        RECT 35.07 2.16 36.27 2.46 ;
        RECT 41.07 2.16 41.97 2.46 ;
        RECT 4.24 2.23 5.07 2.39 ;
        RECT 10.77 2.8 11.07 3.1 ;
        RECT 16.77 2.8 17.07 3.1 ;
        RECT 22.77 2.8 23.07 3.1 ;
        RECT 28.77 2.8 29.07 3.1 ;
        RECT 34.77 2.8 35.07 3.1 ;
        RECT 40.77 2.8 41.07 3.1 ;
      LAYER Metal2 ;
        RECT 7.17 1.11 7.47 1.41 ;
        RECT 13.17 1.11 13.47 1.41 ;
        RECT 19.17 1.11 19.47 1.41 ;
        RECT 25.17 1.11 25.47 1.41 ;
        RECT 31.17 1.11 31.47 1.41 ;
        RECT 37.17 1.11 37.47 1.41 ;
        RECT 6.62 1.16 7.17 1.36 ;
        RECT 12.62 1.16 13.17 1.36 ;
        RECT 18.62 1.16 19.17 1.36 ;
        RECT 24.62 1.16 25.17 1.36 ;
        RECT 30.62 1.16 31.17 1.36 ;
        RECT 36.62 1.16 37.17 1.36 ;
        RECT 6.62 1.36 6.82 3.05 ;
        RECT 12.62 1.36 12.82 3.05 ;
        RECT 18.62 1.36 18.82 3.05 ;
        RECT 24.62 1.36 24.82 3.05 ;
        RECT 30.62 1.36 30.82 3.05 ;
        RECT 36.62 1.36 36.82 3.05 ;
        RECT 5.97 2.16 6.27 2.21 ;
        RECT 11.97 2.16 12.27 2.21 ;
        RECT 17.97 2.16 18.27 2.21 ;
        RECT 23.97 2.16 24.27 2.21 ;
        RECT 29.97 2.16 30.27 2.21 ;
        RECT 35.97 2.16 36.27 2.21 ;
        RECT 5.97 2.21 6.62 2.41 ;
        RECT 11.97 2.21 12.62 2.41 ;
        RECT 17.97 2.21 18.62 2.41 ;
        RECT 23.97 2.21 24.62 2.41 ;
        RECT 29.97 2.21 30.62 2.41 ;
        RECT 35.97 2.21 36.62 2.41 ;
        RECT 5.97 2.41 6.27 2.46 ;
        RECT 11.97 2.41 12.27 2.46 ;
        RECT 17.97 2.41 18.27 2.46 ;
        RECT 23.97 2.41 24.27 2.46 ;
        RECT 29.97 2.41 30.27 2.46 ;
        RECT 35.97 2.41 36.27 2.46 ;
        RECT 10.77 2.8 11.07 3.1 ;
        RECT 16.77 2.8 17.07 3.1 ;
        RECT 22.77 2.8 23.07 3.1 ;
        RECT 28.77 2.8 29.07 3.1 ;
        RECT 34.77 2.8 35.07 3.1 ;
        RECT 40.77 2.8 41.07 3.1 ;
        RECT 6.62 3.05 10.77 3.25 ;
        RECT 12.62 3.05 16.77 3.25 ;
        RECT 18.62 3.05 22.77 3.25 ;
        RECT 24.62 3.05 28.77 3.25 ;
        RECT 30.62 3.05 34.77 3.25 ;
        RECT 36.62 3.05 40.77 3.25 ;
        RECT 10.77 3.1 11.02 3.25 ;
        RECT 16.77 3.1 17.02 3.25 ;
        RECT 22.77 3.1 23.02 3.25 ;
        RECT 28.77 3.1 29.02 3.25 ;
        RECT 34.77 3.1 35.02 3.25 ;
        RECT 40.77 3.1 41.02 3.25 ;
    END
  END CLK
  PIN EP0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 0.63 1.77 0.93 ;
        RECT 2.97 1.74 3.27 2.04 ;
        RECT 1.47 2.4 1.77 2.7 ;
      LAYER Metal2 ;
        RECT 1.47 0.63 1.72 0.94 ;
        RECT 1.72 0.63 1.77 0.93 ;
        RECT 1.22 0.74 1.47 0.94 ;
        RECT 1.22 0.94 1.42 2.21 ;
        RECT 2.97 1.74 3.22 2.2 ;
        RECT 3.22 1.74 3.27 2.04 ;
        RECT 2.12 2 2.32 2.41 ;
        RECT 2.32 2 2.97 2.2 ;
        RECT 1.22 2.21 2.12 2.41 ;
        RECT 1.47 2.41 1.77 2.7 ;
    END
  END EP0
  PIN EP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.27 0.58 9.57 0.65 ;
        RECT 9.87 0.58 10.17 0.88 ;
        RECT 9.27 0.65 9.87 0.86 ;
        RECT 9.27 0.86 9.57 0.88 ;
        RECT 10.47 2.16 10.77 2.46 ;
        RECT 10.24 2.23 10.47 2.46 ;
        RECT 9.27 2.37 9.57 2.67 ;
        RECT 9.87 2.37 10.17 2.67 ;
        RECT 10.17 2.37 10.24 2.63 ;
        RECT 8.67 2.4 8.97 2.47 ;
        RECT 10.24 2.46 10.4 2.63 ;
        RECT 8.67 2.47 9.27 2.63 ;
        RECT 8.67 2.63 8.97 2.7 ;
      LAYER Metal2 ;
        RECT 9.27 2.37 9.57 2.42 ;
        RECT 9.87 2.37 10.17 2.67 ;
        RECT 9.27 2.42 9.87 2.65 ;
        RECT 9.27 2.65 9.57 2.67 ;
    END
  END EP1
  PIN EP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.27 0.58 15.57 0.65 ;
        RECT 15.87 0.58 16.17 0.88 ;
        RECT 15.27 0.65 15.87 0.86 ;
        RECT 15.27 0.86 15.57 0.88 ;
        RECT 16.47 2.16 16.77 2.46 ;
        RECT 16.24 2.23 16.47 2.46 ;
        RECT 15.27 2.37 15.57 2.67 ;
        RECT 15.87 2.37 16.17 2.67 ;
        RECT 16.17 2.37 16.24 2.63 ;
        RECT 14.67 2.4 14.97 2.47 ;
        RECT 16.24 2.46 16.4 2.63 ;
        RECT 14.67 2.47 15.27 2.63 ;
        RECT 14.67 2.63 14.97 2.7 ;
      LAYER Metal2 ;
        RECT 15.27 2.37 15.57 2.42 ;
        RECT 15.87 2.37 16.17 2.67 ;
        RECT 15.27 2.42 15.87 2.65 ;
        RECT 15.27 2.65 15.57 2.67 ;
    END
  END EP2
  PIN EP3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.27 0.58 21.57 0.65 ;
        RECT 21.87 0.58 22.17 0.88 ;
        RECT 21.27 0.65 21.87 0.86 ;
        RECT 21.27 0.86 21.57 0.88 ;
        RECT 22.47 2.16 22.77 2.46 ;
        RECT 22.24 2.23 22.47 2.46 ;
        RECT 21.27 2.37 21.57 2.67 ;
        RECT 21.87 2.37 22.17 2.67 ;
        RECT 22.17 2.37 22.24 2.63 ;
        RECT 20.67 2.4 20.97 2.47 ;
        RECT 22.24 2.46 22.4 2.63 ;
        RECT 20.67 2.47 21.27 2.63 ;
        RECT 20.67 2.63 20.97 2.7 ;
      LAYER Metal2 ;
        RECT 21.27 2.37 21.57 2.42 ;
        RECT 21.87 2.37 22.17 2.67 ;
        RECT 21.27 2.42 21.87 2.65 ;
        RECT 21.27 2.65 21.57 2.67 ;
    END
  END EP3
  PIN EP4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 27.27 0.58 27.57 0.65 ;
        RECT 27.87 0.58 28.17 0.88 ;
        RECT 27.27 0.65 27.87 0.86 ;
        RECT 27.27 0.86 27.57 0.88 ;
        RECT 28.47 2.16 28.77 2.46 ;
        RECT 28.24 2.23 28.47 2.46 ;
        RECT 27.27 2.37 27.57 2.67 ;
        RECT 27.87 2.37 28.17 2.67 ;
        RECT 28.17 2.37 28.24 2.63 ;
        RECT 26.67 2.4 26.97 2.47 ;
        RECT 28.24 2.46 28.4 2.63 ;
        RECT 26.67 2.47 27.27 2.63 ;
        RECT 26.67 2.63 26.97 2.7 ;
      LAYER Metal2 ;
        RECT 27.27 2.37 27.57 2.42 ;
        RECT 27.87 2.37 28.17 2.67 ;
        RECT 27.27 2.42 27.87 2.65 ;
        RECT 27.27 2.65 27.57 2.67 ;
    END
  END EP4
  PIN EP5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 33.27 0.58 33.57 0.65 ;
        RECT 33.87 0.58 34.17 0.88 ;
        RECT 33.27 0.65 33.87 0.86 ;
        RECT 33.27 0.86 33.57 0.88 ;
        RECT 34.47 2.16 34.77 2.46 ;
        RECT 34.24 2.23 34.47 2.46 ;
        RECT 33.27 2.37 33.57 2.67 ;
        RECT 33.87 2.37 34.17 2.67 ;
        RECT 34.17 2.37 34.24 2.63 ;
        RECT 32.67 2.4 32.97 2.47 ;
        RECT 34.24 2.46 34.4 2.63 ;
        RECT 32.67 2.47 33.27 2.63 ;
        RECT 32.67 2.63 32.97 2.7 ;
      LAYER Metal2 ;
        RECT 33.27 2.37 33.57 2.42 ;
        RECT 33.87 2.37 34.17 2.67 ;
        RECT 33.27 2.42 33.87 2.65 ;
        RECT 33.27 2.65 33.57 2.67 ;
    END
  END EP5
  PIN EP6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 39.27 0.58 39.57 0.65 ;
        RECT 39.87 0.58 40.17 0.88 ;
        RECT 39.27 0.65 39.87 0.86 ;
        RECT 39.27 0.86 39.57 0.88 ;
        RECT 40.47 2.16 40.77 2.46 ;
        RECT 40.24 2.23 40.47 2.46 ;
        RECT 39.27 2.37 39.57 2.67 ;
        RECT 39.87 2.37 40.17 2.67 ;
        RECT 40.17 2.37 40.24 2.63 ;
        RECT 38.67 2.4 38.97 2.47 ;
        RECT 40.24 2.46 40.4 2.63 ;
        RECT 38.67 2.47 39.27 2.63 ;
        RECT 38.67 2.63 38.97 2.7 ;
      LAYER Metal2 ;
        RECT 39.27 2.37 39.57 2.42 ;
        RECT 39.87 2.37 40.17 2.67 ;
        RECT 39.27 2.42 39.87 2.65 ;
        RECT 39.27 2.65 39.57 2.67 ;
    END
  END EP6
  PIN EP7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 44.07 0.63 44.37 0.93 ;
        RECT 44.14 0.93 44.3 1.95 ;
        RECT 43.77 1.95 44.3 2.25 ;
        RECT 42.27 2.16 42.87 2.46 ;
        RECT 44.07 2.25 44.3 2.4 ;
        RECT 44.07 2.4 44.37 2.7 ;
      LAYER Metal2 ;
        RECT 42.62 1.79 43.77 1.99 ;
        RECT 43.77 1.79 44.02 1.95 ;
        RECT 43.77 1.95 44.07 2.25 ;
        RECT 42.62 1.99 42.82 2.16 ;
        RECT 42.27 2.16 42.57 2.46 ;
        RECT 42.57 2.16 42.82 2.41 ;
    END
  END EP7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 41.67 2.8 41.97 3.1 ;
        RECT 0.87 3 1.17 3.3 ;
        RECT 2.07 3 2.37 3.22 ;
        RECT 3.87 3 4.17 3.3 ;
        RECT 7.47 3 7.77 3.3 ;
        RECT 9.27 3 9.57 3.3 ;
        RECT 13.47 3 13.77 3.3 ;
        RECT 15.27 3 15.57 3.3 ;
        RECT 19.47 3 19.77 3.3 ;
        RECT 21.27 3 21.57 3.3 ;
        RECT 25.47 3 25.77 3.3 ;
        RECT 27.27 3 27.57 3.3 ;
        RECT 31.47 3 31.77 3.3 ;
        RECT 33.27 3 33.57 3.3 ;
        RECT 37.47 3 37.77 3.3 ;
        RECT 39.27 3 39.57 3.3 ;
        RECT 43.47 3 43.77 3.22 ;
        RECT 8.74 3.07 9.27 3.23 ;
        RECT 14.74 3.07 15.27 3.23 ;
        RECT 20.74 3.07 21.27 3.23 ;
        RECT 26.74 3.07 27.27 3.23 ;
        RECT 32.74 3.07 33.27 3.23 ;
        RECT 38.74 3.07 39.27 3.23 ;
        RECT 43.77 3.07 44 3.22 ;
        RECT 41.74 3.1 41.9 3.56 ;
        RECT 2.07 3.22 2.6 3.3 ;
        RECT 43.47 3.22 44.3 3.3 ;
        RECT 8.74 3.23 8.9 3.56 ;
        RECT 14.74 3.23 14.9 3.56 ;
        RECT 20.74 3.23 20.9 3.56 ;
        RECT 26.74 3.23 26.9 3.56 ;
        RECT 32.74 3.23 32.9 3.56 ;
        RECT 38.74 3.23 38.9 3.56 ;
        RECT 0.94 3.3 1.1 3.56 ;
        RECT 2.14 3.3 2.6 3.56 ;
        RECT 3.94 3.3 4.1 3.56 ;
        RECT 7.54 3.3 7.7 3.56 ;
        RECT 13.54 3.3 13.7 3.56 ;
        RECT 19.54 3.3 19.7 3.56 ;
        RECT 25.54 3.3 25.7 3.56 ;
        RECT 31.54 3.3 31.7 3.56 ;
        RECT 37.54 3.3 37.7 3.56 ;
        RECT 43.84 3.3 44.3 3.56 ;
        RECT 0 3.56 44.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.64 0.22 ;
        RECT 0.94 0.22 1.1 0.48 ;
        RECT 3.34 0.22 3.5 0.48 ;
        RECT 8.74 0.22 8.9 0.48 ;
        RECT 14.74 0.22 14.9 0.48 ;
        RECT 20.74 0.22 20.9 0.48 ;
        RECT 26.74 0.22 26.9 0.48 ;
        RECT 32.74 0.22 32.9 0.48 ;
        RECT 38.74 0.22 38.9 0.48 ;
        RECT 43.54 0.22 43.7 0.48 ;
        RECT 0.87 0.48 1.17 0.78 ;
        RECT 3.27 0.48 3.57 0.78 ;
        RECT 8.67 0.48 8.97 0.78 ;
        RECT 14.67 0.48 14.97 0.78 ;
        RECT 20.67 0.48 20.97 0.78 ;
        RECT 26.67 0.48 26.97 0.78 ;
        RECT 32.67 0.48 32.97 0.78 ;
        RECT 38.67 0.48 38.97 0.78 ;
        RECT 43.47 0.48 43.77 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.27 0.4 0.57 0.88 ;
      RECT 0.57 0.4 0.69 1.41 ;
      RECT 2.07 0.4 2.37 0.9 ;
      RECT 4.47 0.4 6.64 0.76 ;
      RECT 6.64 0.4 6.8 1.81 ;
      RECT 8.07 0.4 8.3 0.92 ;
      RECT 8.3 0.4 8.37 0.88 ;
      RECT 8.37 0.4 8.49 0.78 ;
      RECT 10.47 0.4 12.64 0.925 ;
      RECT 12.64 0.4 12.8 1.81 ;
      RECT 14.07 0.4 14.3 0.92 ;
      RECT 14.3 0.4 14.37 0.88 ;
      RECT 14.37 0.4 14.49 0.78 ;
      RECT 16.47 0.4 18.64 0.925 ;
      RECT 18.64 0.4 18.8 1.81 ;
      RECT 20.07 0.4 20.3 0.92 ;
      RECT 20.3 0.4 20.37 0.88 ;
      RECT 20.37 0.4 20.49 0.78 ;
      RECT 22.47 0.4 24.64 0.925 ;
      RECT 24.64 0.4 24.8 1.81 ;
      RECT 26.07 0.4 26.3 0.92 ;
      RECT 26.3 0.4 26.37 0.88 ;
      RECT 26.37 0.4 26.49 0.78 ;
      RECT 28.47 0.4 30.64 0.925 ;
      RECT 30.64 0.4 30.8 1.81 ;
      RECT 32.07 0.4 32.3 0.92 ;
      RECT 32.3 0.4 32.37 0.88 ;
      RECT 32.37 0.4 32.49 0.78 ;
      RECT 34.47 0.4 36.64 0.925 ;
      RECT 36.64 0.4 36.8 1.81 ;
      RECT 38.07 0.4 38.3 0.92 ;
      RECT 38.3 0.4 38.37 0.88 ;
      RECT 38.37 0.4 38.49 0.78 ;
      RECT 40.47 0.4 41.97 0.935 ;
      RECT 3.75 0.76 6.64 0.925 ;
      RECT 7.84 0.76 8.07 1.11 ;
      RECT 13.84 0.76 14.07 1.11 ;
      RECT 19.84 0.76 20.07 1.11 ;
      RECT 25.84 0.76 26.07 1.11 ;
      RECT 31.84 0.76 32.07 1.11 ;
      RECT 37.84 0.76 38.07 1.11 ;
      RECT 0.34 0.88 0.57 1.34 ;
      RECT 2.07 0.9 2.67 0.93 ;
      RECT 2.67 0.9 3.09 0.96 ;
      RECT 41.97 0.9 42.57 0.935 ;
      RECT 3.75 0.925 6.385 0.96 ;
      RECT 10.47 0.925 12.385 1.39 ;
      RECT 16.47 0.925 18.385 1.39 ;
      RECT 22.47 0.925 24.385 1.39 ;
      RECT 28.47 0.925 30.385 1.39 ;
      RECT 34.47 0.925 36.385 1.39 ;
      RECT 40.47 0.935 41.97 0.99 ;
      RECT 42.27 0.935 42.57 1.2 ;
      RECT 0.69 0.96 0.87 1.41 ;
      RECT 2.67 0.96 6.385 0.99 ;
      RECT 2.67 0.99 4.4 1.2 ;
      RECT 5.07 0.99 6.385 1.53 ;
      RECT 40.47 0.99 41.355 1.32 ;
      RECT 7.77 1.11 8.07 1.81 ;
      RECT 13.77 1.11 14.07 1.81 ;
      RECT 19.77 1.11 20.07 1.81 ;
      RECT 25.77 1.11 26.07 1.81 ;
      RECT 31.77 1.11 32.07 1.81 ;
      RECT 37.77 1.11 38.07 1.81 ;
      RECT 2.74 1.2 4.4 1.34 ;
      RECT 42.34 1.2 42.57 1.555 ;
      RECT 40.47 1.32 41.07 1.55 ;
      RECT 41.07 1.32 41.37 1.62 ;
      RECT 9.94 1.39 11.97 1.55 ;
      RECT 11.97 1.39 12.385 1.62 ;
      RECT 15.94 1.39 17.97 1.55 ;
      RECT 17.97 1.39 18.385 1.62 ;
      RECT 21.94 1.39 23.97 1.55 ;
      RECT 23.97 1.39 24.385 1.62 ;
      RECT 27.94 1.39 29.97 1.55 ;
      RECT 29.97 1.39 30.385 1.62 ;
      RECT 33.94 1.39 35.97 1.55 ;
      RECT 35.97 1.39 36.385 1.62 ;
      RECT 39.94 1.39 40.47 1.55 ;
      RECT 4.77 1.53 6.385 1.55 ;
      RECT 8.97 1.53 9.27 1.6 ;
      RECT 14.97 1.53 15.27 1.6 ;
      RECT 20.97 1.53 21.27 1.6 ;
      RECT 26.97 1.53 27.27 1.6 ;
      RECT 32.97 1.53 33.27 1.6 ;
      RECT 38.97 1.53 39.27 1.6 ;
      RECT 42.57 1.53 43.17 1.555 ;
      RECT 4.77 1.55 5.07 1.83 ;
      RECT 5.07 1.55 5.37 1.62 ;
      RECT 5.97 1.55 6.385 1.62 ;
      RECT 9.94 1.55 10.1 1.76 ;
      RECT 11.07 1.55 11.37 1.62 ;
      RECT 15.94 1.55 16.1 1.76 ;
      RECT 17.07 1.55 17.37 1.62 ;
      RECT 21.94 1.55 22.1 1.76 ;
      RECT 23.07 1.55 23.37 1.62 ;
      RECT 27.94 1.55 28.1 1.76 ;
      RECT 29.07 1.55 29.37 1.62 ;
      RECT 33.94 1.55 34.1 1.76 ;
      RECT 35.07 1.55 35.37 1.62 ;
      RECT 39.94 1.55 40.1 1.76 ;
      RECT 42.34 1.555 42.5 1.6 ;
      RECT 42.87 1.555 43.17 1.83 ;
      RECT 8.97 1.6 9.57 1.97 ;
      RECT 9.57 1.6 9.94 1.76 ;
      RECT 14.97 1.6 15.57 1.97 ;
      RECT 15.57 1.6 15.94 1.76 ;
      RECT 20.97 1.6 21.57 1.97 ;
      RECT 21.57 1.6 21.94 1.76 ;
      RECT 26.97 1.6 27.57 1.97 ;
      RECT 27.57 1.6 27.94 1.76 ;
      RECT 32.97 1.6 33.57 1.97 ;
      RECT 33.57 1.6 33.94 1.76 ;
      RECT 38.97 1.6 39.57 1.97 ;
      RECT 39.57 1.6 39.94 1.76 ;
      RECT 42.34 1.6 42.87 1.76 ;
      RECT 43.17 1.6 43.24 1.83 ;
      RECT 43.24 1.6 43.4 2.37 ;
      RECT 5.07 1.62 5.3 1.76 ;
      RECT 9.57 1.76 9.87 2.04 ;
      RECT 15.57 1.76 15.87 2.04 ;
      RECT 21.57 1.76 21.87 2.04 ;
      RECT 27.57 1.76 27.87 2.04 ;
      RECT 33.57 1.76 33.87 2.04 ;
      RECT 39.57 1.76 39.87 2.04 ;
      RECT 6.64 1.81 8.97 1.97 ;
      RECT 12.64 1.81 14.97 1.97 ;
      RECT 18.64 1.81 20.97 1.97 ;
      RECT 24.64 1.81 26.97 1.97 ;
      RECT 30.64 1.81 32.97 1.97 ;
      RECT 36.64 1.81 38.97 1.97 ;
      RECT 2.07 1.95 2.37 2.25 ;
      RECT 7.055 1.97 8.3 2.44 ;
      RECT 13.055 1.97 14.3 2.44 ;
      RECT 19.055 1.97 20.3 2.44 ;
      RECT 25.055 1.97 26.3 2.44 ;
      RECT 31.055 1.97 32.3 2.44 ;
      RECT 37.055 1.97 38.3 2.44 ;
      RECT 2.14 2.25 2.37 2.44 ;
      RECT 43.17 2.37 43.47 2.67 ;
      RECT 0.57 2.4 0.69 2.88 ;
      RECT 0.69 2.4 0.87 2.82 ;
      RECT 3.57 2.4 3.87 2.6 ;
      RECT 2.14 2.44 3.57 2.6 ;
      RECT 6.64 2.44 8.3 2.7 ;
      RECT 12.64 2.44 14.3 2.7 ;
      RECT 18.64 2.44 20.3 2.7 ;
      RECT 24.64 2.44 26.3 2.7 ;
      RECT 30.64 2.44 32.3 2.7 ;
      RECT 36.64 2.44 38.3 2.7 ;
      RECT 0.34 2.47 0.57 2.58 ;
      RECT 0.27 2.58 0.57 2.88 ;
      RECT 2.555 2.6 3.87 2.82 ;
      RECT 2.14 2.645 2.555 2.82 ;
      RECT 6.64 2.7 8.07 2.815 ;
      RECT 8.07 2.7 8.37 3 ;
      RECT 12.64 2.7 14.07 2.815 ;
      RECT 14.07 2.7 14.37 3 ;
      RECT 18.64 2.7 20.07 2.815 ;
      RECT 20.07 2.7 20.37 3 ;
      RECT 24.64 2.7 26.07 2.815 ;
      RECT 26.07 2.7 26.37 3 ;
      RECT 30.64 2.7 32.07 2.815 ;
      RECT 32.07 2.7 32.37 3 ;
      RECT 36.64 2.7 38.07 2.815 ;
      RECT 38.07 2.7 38.37 3 ;
      RECT 42.27 2.79 42.57 3.38 ;
      RECT 42.15 2.8 42.27 3.28 ;
      RECT 6.64 2.815 6.87 3.02 ;
      RECT 6.87 2.815 7.17 3.09 ;
      RECT 12.64 2.815 12.87 3.02 ;
      RECT 12.87 2.815 13.17 3.09 ;
      RECT 18.64 2.815 18.87 3.02 ;
      RECT 18.87 2.815 19.17 3.09 ;
      RECT 24.64 2.815 24.87 3.02 ;
      RECT 24.87 2.815 25.17 3.09 ;
      RECT 30.64 2.815 30.87 3.02 ;
      RECT 30.87 2.815 31.17 3.09 ;
      RECT 36.64 2.815 36.87 3.02 ;
      RECT 36.87 2.815 37.17 3.09 ;
      RECT 2.55 2.82 3.27 3.03 ;
      RECT 3.27 2.82 3.69 3.38 ;
      RECT 2.55 3.03 2.6 3.04 ;
      RECT 42.08 3.28 42.27 3.38 ;
    LAYER Via1 ;
      RECT 1.525 0.685 1.715 0.875 ;
      RECT 2.125 0.685 2.315 0.875 ;
      RECT 10.525 0.685 10.715 0.875 ;
      RECT 16.525 0.685 16.715 0.875 ;
      RECT 22.525 0.685 22.715 0.875 ;
      RECT 28.525 0.685 28.715 0.875 ;
      RECT 34.525 0.685 34.715 0.875 ;
      RECT 40.525 0.685 40.715 0.875 ;
      RECT 0.625 1.165 0.815 1.355 ;
      RECT 7.225 1.165 7.415 1.355 ;
      RECT 7.825 1.165 8.015 1.355 ;
      RECT 13.225 1.165 13.415 1.355 ;
      RECT 13.825 1.165 14.015 1.355 ;
      RECT 19.225 1.165 19.415 1.355 ;
      RECT 19.825 1.165 20.015 1.355 ;
      RECT 25.225 1.165 25.415 1.355 ;
      RECT 25.825 1.165 26.015 1.355 ;
      RECT 31.225 1.165 31.415 1.355 ;
      RECT 31.825 1.165 32.015 1.355 ;
      RECT 37.225 1.165 37.415 1.355 ;
      RECT 37.825 1.165 38.015 1.355 ;
      RECT 6.025 1.375 6.215 1.565 ;
      RECT 12.025 1.375 12.215 1.565 ;
      RECT 18.025 1.375 18.215 1.565 ;
      RECT 24.025 1.375 24.215 1.565 ;
      RECT 30.025 1.375 30.215 1.565 ;
      RECT 36.025 1.375 36.215 1.565 ;
      RECT 4.825 1.585 5.015 1.775 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 9.625 1.795 9.815 1.985 ;
      RECT 15.625 1.795 15.815 1.985 ;
      RECT 21.625 1.795 21.815 1.985 ;
      RECT 27.625 1.795 27.815 1.985 ;
      RECT 33.625 1.795 33.815 1.985 ;
      RECT 39.625 1.795 39.815 1.985 ;
      RECT 43.825 2.005 44.015 2.195 ;
      RECT 6.025 2.215 6.215 2.405 ;
      RECT 12.025 2.215 12.215 2.405 ;
      RECT 18.025 2.215 18.215 2.405 ;
      RECT 24.025 2.215 24.215 2.405 ;
      RECT 30.025 2.215 30.215 2.405 ;
      RECT 36.025 2.215 36.215 2.405 ;
      RECT 42.325 2.215 42.515 2.405 ;
      RECT 7.225 2.425 7.415 2.615 ;
      RECT 9.325 2.425 9.515 2.615 ;
      RECT 9.925 2.425 10.115 2.615 ;
      RECT 13.225 2.425 13.415 2.615 ;
      RECT 15.325 2.425 15.515 2.615 ;
      RECT 15.925 2.425 16.115 2.615 ;
      RECT 19.225 2.425 19.415 2.615 ;
      RECT 21.325 2.425 21.515 2.615 ;
      RECT 21.925 2.425 22.115 2.615 ;
      RECT 25.225 2.425 25.415 2.615 ;
      RECT 27.325 2.425 27.515 2.615 ;
      RECT 27.925 2.425 28.115 2.615 ;
      RECT 31.225 2.425 31.415 2.615 ;
      RECT 33.325 2.425 33.515 2.615 ;
      RECT 33.925 2.425 34.115 2.615 ;
      RECT 37.225 2.425 37.415 2.615 ;
      RECT 39.325 2.425 39.515 2.615 ;
      RECT 39.925 2.425 40.115 2.615 ;
      RECT 43.225 2.425 43.415 2.615 ;
      RECT 0.625 2.455 0.815 2.645 ;
      RECT 1.525 2.455 1.715 2.645 ;
      RECT 3.625 2.455 3.815 2.645 ;
      RECT 42.325 2.845 42.515 3.035 ;
      RECT 10.825 2.855 11.015 3.045 ;
      RECT 16.825 2.855 17.015 3.045 ;
      RECT 22.825 2.855 23.015 3.045 ;
      RECT 28.825 2.855 29.015 3.045 ;
      RECT 34.825 2.855 35.015 3.045 ;
      RECT 40.825 2.855 41.015 3.045 ;
    LAYER Metal2 ;
      RECT 6.02 0.53 7.77 0.73 ;
      RECT 7.77 0.53 8.62 1.16 ;
      RECT 12.02 0.53 13.77 0.73 ;
      RECT 13.77 0.53 14.62 1.16 ;
      RECT 18.02 0.53 19.77 0.73 ;
      RECT 19.77 0.53 20.62 1.16 ;
      RECT 24.02 0.53 25.77 0.73 ;
      RECT 25.77 0.53 26.62 1.16 ;
      RECT 30.02 0.53 31.77 0.73 ;
      RECT 31.77 0.53 32.62 1.16 ;
      RECT 36.02 0.53 37.77 0.73 ;
      RECT 37.77 0.53 38.62 1.16 ;
      RECT 2.07 0.63 2.37 0.93 ;
      RECT 10.47 0.63 10.77 1.36 ;
      RECT 16.47 0.63 16.77 1.36 ;
      RECT 22.47 0.63 22.77 1.36 ;
      RECT 28.47 0.63 28.77 1.36 ;
      RECT 34.47 0.63 34.77 1.36 ;
      RECT 40.47 0.63 40.77 1.36 ;
      RECT 8.62 0.68 8.92 1.16 ;
      RECT 10.77 0.68 11.02 1.36 ;
      RECT 14.62 0.68 14.92 1.16 ;
      RECT 16.77 0.68 17.02 1.36 ;
      RECT 20.62 0.68 20.92 1.16 ;
      RECT 22.77 0.68 23.02 1.36 ;
      RECT 26.62 0.68 26.92 1.16 ;
      RECT 28.77 0.68 29.02 1.36 ;
      RECT 32.62 0.68 32.92 1.16 ;
      RECT 34.77 0.68 35.02 1.36 ;
      RECT 38.62 0.68 38.92 1.16 ;
      RECT 40.77 0.68 41.02 1.36 ;
      RECT 6.02 0.73 6.27 1.32 ;
      RECT 12.02 0.73 12.27 1.32 ;
      RECT 18.02 0.73 18.27 1.32 ;
      RECT 24.02 0.73 24.27 1.32 ;
      RECT 30.02 0.73 30.27 1.32 ;
      RECT 36.02 0.73 36.27 1.32 ;
      RECT 2.37 0.74 3.22 0.93 ;
      RECT 2.12 0.93 3.22 0.94 ;
      RECT 3.02 0.94 3.22 1.15 ;
      RECT 3.22 0.95 3.82 1.15 ;
      RECT 3.82 0.95 4.12 1.57 ;
      RECT 4.12 0.95 4.42 1.36 ;
      RECT 0.57 1.11 0.87 1.41 ;
      RECT 3.62 1.15 3.82 2.305 ;
      RECT 7.77 1.16 10.47 1.36 ;
      RECT 13.77 1.16 16.47 1.36 ;
      RECT 19.77 1.16 22.47 1.36 ;
      RECT 25.77 1.16 28.47 1.36 ;
      RECT 31.77 1.16 34.47 1.36 ;
      RECT 37.77 1.16 40.47 1.36 ;
      RECT 5.97 1.32 6.27 1.62 ;
      RECT 11.97 1.32 12.27 1.62 ;
      RECT 17.97 1.32 18.27 1.62 ;
      RECT 23.97 1.32 24.27 1.62 ;
      RECT 29.97 1.32 30.27 1.62 ;
      RECT 35.97 1.32 36.27 1.62 ;
      RECT 7.77 1.36 9.87 1.79 ;
      RECT 13.77 1.36 15.87 1.79 ;
      RECT 19.77 1.36 21.87 1.79 ;
      RECT 25.77 1.36 27.87 1.79 ;
      RECT 31.77 1.36 33.87 1.79 ;
      RECT 37.77 1.36 39.87 1.79 ;
      RECT 0.62 1.41 0.82 2.4 ;
      RECT 4.77 1.53 5.07 1.83 ;
      RECT 7.52 1.79 9.57 1.99 ;
      RECT 9.57 1.79 9.87 2.04 ;
      RECT 13.52 1.79 15.57 1.99 ;
      RECT 15.57 1.79 15.87 2.04 ;
      RECT 19.52 1.79 21.57 1.99 ;
      RECT 21.57 1.79 21.87 2.04 ;
      RECT 25.52 1.79 27.57 1.99 ;
      RECT 27.57 1.79 27.87 2.04 ;
      RECT 31.52 1.79 33.57 1.99 ;
      RECT 33.57 1.79 33.87 2.04 ;
      RECT 37.52 1.79 39.57 1.99 ;
      RECT 39.57 1.79 39.87 2.04 ;
      RECT 4.77 1.83 5.02 1.895 ;
      RECT 4.77 1.895 4.805 1.965 ;
      RECT 4.82 1.895 5.02 2.41 ;
      RECT 7.52 1.99 7.72 2.37 ;
      RECT 13.52 1.99 13.72 2.37 ;
      RECT 19.52 1.99 19.72 2.37 ;
      RECT 25.52 1.99 25.72 2.37 ;
      RECT 31.52 1.99 31.72 2.37 ;
      RECT 37.52 1.99 37.72 2.37 ;
      RECT 4.22 2.21 4.82 2.41 ;
      RECT 3.62 2.305 3.975 2.4 ;
      RECT 7.17 2.37 7.47 2.67 ;
      RECT 7.47 2.37 7.72 2.62 ;
      RECT 13.17 2.37 13.47 2.67 ;
      RECT 13.47 2.37 13.72 2.62 ;
      RECT 19.17 2.37 19.47 2.67 ;
      RECT 19.47 2.37 19.72 2.62 ;
      RECT 25.17 2.37 25.47 2.67 ;
      RECT 25.47 2.37 25.72 2.62 ;
      RECT 31.17 2.37 31.47 2.67 ;
      RECT 31.47 2.37 31.72 2.62 ;
      RECT 37.17 2.37 37.47 2.67 ;
      RECT 37.47 2.37 37.72 2.62 ;
      RECT 43.17 2.37 43.47 2.635 ;
      RECT 0.57 2.4 0.87 2.7 ;
      RECT 3.57 2.4 3.975 2.655 ;
      RECT 4.22 2.41 4.42 3.25 ;
      RECT 43.47 2.63 43.72 3.25 ;
      RECT 43.12 2.635 43.47 3.25 ;
      RECT 3.57 2.655 4.22 3.25 ;
      RECT 0.62 2.7 0.87 3.05 ;
      RECT 42.27 2.79 42.92 3.09 ;
      RECT 42.92 2.79 43.12 3.25 ;
      RECT 2.12 2.84 2.62 3.05 ;
      RECT 0.62 3.05 3.57 3.25 ;
  END
END dpe8_1

END LIBRARY

# dpe8_1: written by fendo.lef from the finished layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dpe8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dpe8_1 0 0 ;
  SIZE 40.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 1.32 2.25 1.62 ;
        RECT 1.12 1.39 1.95 1.55 ;
        RECT 1.12 1.55 1.28 1.97 ;
        RECT 0.15 1.74 0.45 1.81 ;
        RECT 0.15 1.81 0.45 2.04 ;
        RECT 0.45 1.81 1.12 1.97 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.57 1.59 8.03 2.29 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.97 1.59 13.43 2.29 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.37 1.59 18.83 2.29 ;
    END
  END P3
  PIN P4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.77 1.59 24.23 2.29 ;
    END
  END P4
  PIN P5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.17 1.59 29.63 2.29 ;
    END
  END P5
  PIN P6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 34.57 1.59 35.03 2.29 ;
    END
  END P6
  PIN P7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 37.87 1.17 38.33 1.84 ;
    END
  END P7
  PIN LA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.87 2.64 5.33 3.38 ;
    END
  END LA
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6058 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.05 1.11 7.35 1.41 ;
        RECT 12.45 1.11 12.75 1.41 ;
        RECT 17.85 1.11 18.15 1.41 ;
        RECT 23.25 1.11 23.55 1.41 ;
        RECT 28.65 1.11 28.95 1.41 ;
        RECT 34.05 1.11 34.35 1.41 ;
        RECT 3.45 1.74 3.75 1.97 ;
        RECT 3.75 1.81 4.12 1.97 ;
        RECT 4.12 1.81 4.28 2.18 ;
        RECT 3.45 1.97 3.75 2.04 ;
        RECT 4.28 2.02 4.42 2.18 ;
        RECT 4.42 2.02 4.58 2.23 ;
        RECT 38.02 2.02 38.18 2.16 ;
        RECT 4.95 2.16 6.15 2.46 ;
        RECT 9.45 2.16 9.75 2.23 ;
        RECT 10.35 2.16 11.55 2.46 ;
        RECT 14.85 2.16 15.15 2.23 ;
        RECT 15.75 2.16 16.95 2.46 ;
        RECT 20.25 2.16 20.55 2.23 ;
        RECT 21.15 2.16 22.35 2.46 ;
        RECT 25.65 2.16 25.95 2.23 ;
        RECT 26.55 2.16 27.75 2.46 ;
        RECT 31.05 2.16 31.35 2.23 ;
        RECT 31.95 2.16 33.15 2.46 ;
        RECT 36.45 2.16 36.75 2.23 ;
        RECT 37.35 2.16 38.25 2.46 ;
        RECT 4.42 2.23 4.95 2.39 ;
        RECT 9.45 2.23 10.35 2.39 ;
        RECT 14.85 2.23 15.75 2.39 ;
        RECT 20.25 2.23 21.15 2.39 ;
        RECT 25.65 2.23 26.55 2.39 ;
        RECT 31.05 2.23 31.95 2.39 ;
        RECT 36.45 2.23 37.35 2.39 ;
        RECT 9.45 2.39 9.75 2.46 ;
        RECT 14.85 2.39 15.15 2.46 ;
        RECT 20.25 2.39 20.55 2.46 ;
        RECT 25.65 2.39 25.95 2.46 ;
        RECT 31.05 2.39 31.35 2.46 ;
        RECT 36.45 2.39 36.75 2.46 ;
      LAYER Metal2 ;
        RECT 7.05 1.11 7.35 1.41 ;
        RECT 12.45 1.11 12.75 1.41 ;
        RECT 17.85 1.11 18.15 1.41 ;
        RECT 23.25 1.11 23.55 1.41 ;
        RECT 28.65 1.11 28.95 1.41 ;
        RECT 34.05 1.11 34.35 1.41 ;
        RECT 6.5 1.16 7.05 1.36 ;
        RECT 11.9 1.16 12.45 1.36 ;
        RECT 17.3 1.16 17.85 1.36 ;
        RECT 22.7 1.16 23.25 1.36 ;
        RECT 28.1 1.16 28.65 1.36 ;
        RECT 33.5 1.16 34.05 1.36 ;
        RECT 6.5 1.36 6.7 2.45 ;
        RECT 11.9 1.36 12.1 2.45 ;
        RECT 17.3 1.36 17.5 2.45 ;
        RECT 22.7 1.36 22.9 2.45 ;
        RECT 28.1 1.36 28.3 2.45 ;
        RECT 33.5 1.36 33.7 2.45 ;
        RECT 5.85 2.16 6.15 2.21 ;
        RECT 9.45 2.16 9.75 2.46 ;
        RECT 11.25 2.16 11.55 2.21 ;
        RECT 14.85 2.16 15.15 2.46 ;
        RECT 16.65 2.16 16.95 2.21 ;
        RECT 20.25 2.16 20.55 2.46 ;
        RECT 22.05 2.16 22.35 2.21 ;
        RECT 25.65 2.16 25.95 2.46 ;
        RECT 27.45 2.16 27.75 2.21 ;
        RECT 31.05 2.16 31.35 2.46 ;
        RECT 32.85 2.16 33.15 2.21 ;
        RECT 36.45 2.16 36.75 2.46 ;
        RECT 5.85 2.21 6.5 2.41 ;
        RECT 8.9 2.21 9.45 2.41 ;
        RECT 11.25 2.21 11.9 2.41 ;
        RECT 14.3 2.21 14.85 2.41 ;
        RECT 16.65 2.21 17.3 2.41 ;
        RECT 19.7 2.21 20.25 2.41 ;
        RECT 22.05 2.21 22.7 2.41 ;
        RECT 25.1 2.21 25.65 2.41 ;
        RECT 27.45 2.21 28.1 2.41 ;
        RECT 30.5 2.21 31.05 2.41 ;
        RECT 32.85 2.21 33.5 2.41 ;
        RECT 35.9 2.21 36.45 2.41 ;
        RECT 5.85 2.41 6.15 2.46 ;
        RECT 8.9 2.41 9.1 2.65 ;
        RECT 11.25 2.41 11.55 2.46 ;
        RECT 14.3 2.41 14.5 2.65 ;
        RECT 16.65 2.41 16.95 2.46 ;
        RECT 19.7 2.41 19.9 2.65 ;
        RECT 22.05 2.41 22.35 2.46 ;
        RECT 25.1 2.41 25.3 2.65 ;
        RECT 27.45 2.41 27.75 2.46 ;
        RECT 30.5 2.41 30.7 2.65 ;
        RECT 32.85 2.41 33.15 2.46 ;
        RECT 35.9 2.41 36.1 2.65 ;
        RECT 6.7 2.42 7.9 2.45 ;
        RECT 12.1 2.42 13.3 2.45 ;
        RECT 17.5 2.42 18.7 2.45 ;
        RECT 22.9 2.42 24.1 2.45 ;
        RECT 28.3 2.42 29.5 2.45 ;
        RECT 33.7 2.42 34.9 2.45 ;
        RECT 6.5 2.45 7.7 2.62 ;
        RECT 7.7 2.45 8.9 2.65 ;
        RECT 11.9 2.45 13.1 2.62 ;
        RECT 13.1 2.45 14.3 2.65 ;
        RECT 17.3 2.45 18.5 2.62 ;
        RECT 18.5 2.45 19.7 2.65 ;
        RECT 22.7 2.45 23.9 2.62 ;
        RECT 23.9 2.45 25.1 2.65 ;
        RECT 28.1 2.45 29.3 2.62 ;
        RECT 29.3 2.45 30.5 2.65 ;
        RECT 33.5 2.45 34.7 2.62 ;
        RECT 34.7 2.45 35.9 2.65 ;
    END
  END CLK
  PIN EP0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 0.58 1.65 0.93 ;
        RECT 2.85 1.74 3.15 2.04 ;
        RECT 1.65 2.16 1.95 2.46 ;
        RECT 1.35 2.4 1.65 2.7 ;
        RECT 1.65 2.46 1.88 2.63 ;
      LAYER Metal2 ;
        RECT 1.35 0.63 1.65 0.93 ;
        RECT 1.1 0.68 1.35 0.93 ;
        RECT 1.1 0.93 1.3 2.2 ;
        RECT 2.85 1.74 3.15 2.04 ;
        RECT 1.3 2 2.3 2.2 ;
        RECT 2.3 2 2.5 2.42 ;
        RECT 2.9 2.04 3.1 2.62 ;
        RECT 1.1 2.2 1.65 2.41 ;
        RECT 1.65 2.2 1.95 2.46 ;
        RECT 2.3 2.42 2.9 2.62 ;
    END
  END EP0
  PIN EP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.15 0.63 9.45 0.93 ;
        RECT 9.22 0.93 9.38 1.39 ;
        RECT 8.92 1.18 9.22 1.55 ;
        RECT 8.32 1.39 8.92 1.53 ;
        RECT 9.22 1.39 9.45 1.55 ;
        RECT 9.45 1.39 9.68 1.53 ;
        RECT 8.25 1.53 8.92 1.55 ;
        RECT 9.45 1.53 9.75 1.83 ;
        RECT 8.25 1.55 8.55 1.83 ;
        RECT 10.12 2.77 10.35 3.02 ;
        RECT 10.35 2.77 10.58 3.1 ;
        RECT 9.15 2.79 9.45 2.86 ;
        RECT 10.58 2.8 10.65 3.1 ;
        RECT 9.15 2.86 10.12 3.02 ;
        RECT 9.15 3.02 9.68 3.03 ;
        RECT 9.15 3.03 9.45 3.09 ;
    END
  END EP1
  PIN EP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.55 0.63 14.85 0.93 ;
        RECT 14.62 0.93 14.78 1.39 ;
        RECT 14.32 1.18 14.62 1.55 ;
        RECT 13.72 1.39 14.32 1.53 ;
        RECT 14.62 1.39 14.85 1.55 ;
        RECT 14.85 1.39 15.08 1.53 ;
        RECT 13.65 1.53 14.32 1.55 ;
        RECT 14.85 1.53 15.15 1.83 ;
        RECT 13.65 1.55 13.95 1.83 ;
        RECT 15.52 2.77 15.75 3.02 ;
        RECT 15.75 2.77 15.98 3.1 ;
        RECT 14.55 2.79 14.85 2.86 ;
        RECT 15.98 2.8 16.05 3.1 ;
        RECT 14.55 2.86 15.52 3.02 ;
        RECT 14.55 3.02 15.08 3.03 ;
        RECT 14.55 3.03 14.85 3.09 ;
    END
  END EP2
  PIN EP3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.95 0.63 20.25 0.93 ;
        RECT 20.02 0.93 20.18 1.39 ;
        RECT 19.72 1.18 20.02 1.55 ;
        RECT 19.12 1.39 19.72 1.53 ;
        RECT 20.02 1.39 20.25 1.55 ;
        RECT 20.25 1.39 20.48 1.53 ;
        RECT 19.05 1.53 19.72 1.55 ;
        RECT 20.25 1.53 20.55 1.83 ;
        RECT 19.05 1.55 19.35 1.83 ;
        RECT 20.92 2.77 21.15 3.02 ;
        RECT 21.15 2.77 21.38 3.1 ;
        RECT 19.95 2.79 20.25 2.86 ;
        RECT 21.38 2.8 21.45 3.1 ;
        RECT 19.95 2.86 20.92 3.02 ;
        RECT 19.95 3.02 20.48 3.03 ;
        RECT 19.95 3.03 20.25 3.09 ;
    END
  END EP3
  PIN EP4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 25.35 0.63 25.65 0.93 ;
        RECT 25.42 0.93 25.58 1.39 ;
        RECT 25.12 1.18 25.42 1.55 ;
        RECT 24.52 1.39 25.12 1.53 ;
        RECT 25.42 1.39 25.65 1.55 ;
        RECT 25.65 1.39 25.88 1.53 ;
        RECT 24.45 1.53 25.12 1.55 ;
        RECT 25.65 1.53 25.95 1.83 ;
        RECT 24.45 1.55 24.75 1.83 ;
        RECT 26.32 2.77 26.55 3.02 ;
        RECT 26.55 2.77 26.78 3.1 ;
        RECT 25.35 2.79 25.65 2.86 ;
        RECT 26.78 2.8 26.85 3.1 ;
        RECT 25.35 2.86 26.32 3.02 ;
        RECT 25.35 3.02 25.88 3.03 ;
        RECT 25.35 3.03 25.65 3.09 ;
    END
  END EP4
  PIN EP5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 30.75 0.63 31.05 0.93 ;
        RECT 30.82 0.93 30.98 1.39 ;
        RECT 30.52 1.18 30.82 1.55 ;
        RECT 29.92 1.39 30.52 1.53 ;
        RECT 30.82 1.39 31.05 1.55 ;
        RECT 31.05 1.39 31.28 1.53 ;
        RECT 29.85 1.53 30.52 1.55 ;
        RECT 31.05 1.53 31.35 1.83 ;
        RECT 29.85 1.55 30.15 1.83 ;
        RECT 31.72 2.77 31.95 3.02 ;
        RECT 31.95 2.77 32.18 3.1 ;
        RECT 30.75 2.79 31.05 2.86 ;
        RECT 32.18 2.8 32.25 3.1 ;
        RECT 30.75 2.86 31.72 3.02 ;
        RECT 30.75 3.02 31.28 3.03 ;
        RECT 30.75 3.03 31.05 3.09 ;
    END
  END EP5
  PIN EP6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 36.15 0.63 36.45 0.93 ;
        RECT 36.22 0.93 36.38 1.39 ;
        RECT 35.92 1.18 36.22 1.55 ;
        RECT 35.32 1.39 35.92 1.53 ;
        RECT 36.22 1.39 36.45 1.55 ;
        RECT 36.45 1.39 36.68 1.53 ;
        RECT 35.25 1.53 35.92 1.55 ;
        RECT 36.45 1.53 36.75 1.83 ;
        RECT 35.25 1.55 35.55 1.83 ;
        RECT 37.12 2.77 37.35 3.02 ;
        RECT 37.35 2.77 37.58 3.1 ;
        RECT 36.15 2.79 36.45 2.86 ;
        RECT 37.58 2.8 37.65 3.1 ;
        RECT 36.15 2.86 37.12 3.02 ;
        RECT 36.15 3.02 36.68 3.03 ;
        RECT 36.15 3.03 36.45 3.09 ;
    END
  END EP6
  PIN EP7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5287 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 40.35 0.63 40.65 0.93 ;
        RECT 40.42 0.93 40.58 1.97 ;
        RECT 39.82 1.6 40.42 1.97 ;
        RECT 39.45 1.74 39.82 1.97 ;
        RECT 39.45 1.97 39.75 2.04 ;
        RECT 40.12 1.97 40.28 2.23 ;
        RECT 40.12 2.23 40.35 2.39 ;
        RECT 40.35 2.23 40.58 2.37 ;
        RECT 40.35 2.37 40.65 2.67 ;
    END
  END EP7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.75 3 1.05 3.22 ;
        RECT 1.95 3 2.25 3.22 ;
        RECT 3.75 3 4.05 3.3 ;
        RECT 6.75 3 7.05 3.3 ;
        RECT 8.55 3 8.85 3.3 ;
        RECT 12.15 3 12.45 3.3 ;
        RECT 13.95 3 14.25 3.3 ;
        RECT 17.55 3 17.85 3.3 ;
        RECT 19.35 3 19.65 3.3 ;
        RECT 22.95 3 23.25 3.3 ;
        RECT 24.75 3 25.05 3.3 ;
        RECT 28.35 3 28.65 3.3 ;
        RECT 30.15 3 30.45 3.3 ;
        RECT 33.75 3 34.05 3.3 ;
        RECT 35.55 3 35.85 3.3 ;
        RECT 37.95 3 38.25 3.3 ;
        RECT 39.75 3 40.05 3.22 ;
        RECT 1.05 3.07 1.28 3.22 ;
        RECT 1.72 3.07 1.95 3.22 ;
        RECT 0.75 3.22 2.25 3.3 ;
        RECT 39.52 3.22 40.05 3.3 ;
        RECT 1.12 3.3 2.18 3.56 ;
        RECT 3.82 3.3 3.98 3.56 ;
        RECT 6.82 3.3 6.98 3.56 ;
        RECT 8.62 3.3 8.78 3.56 ;
        RECT 12.22 3.3 12.38 3.56 ;
        RECT 14.02 3.3 14.18 3.56 ;
        RECT 17.62 3.3 17.78 3.56 ;
        RECT 19.42 3.3 19.58 3.56 ;
        RECT 23.02 3.3 23.18 3.56 ;
        RECT 24.82 3.3 24.98 3.56 ;
        RECT 28.42 3.3 28.58 3.56 ;
        RECT 30.22 3.3 30.38 3.56 ;
        RECT 33.82 3.3 33.98 3.56 ;
        RECT 35.62 3.3 35.78 3.56 ;
        RECT 38.02 3.3 38.18 3.56 ;
        RECT 39.52 3.3 39.98 3.56 ;
        RECT 0 3.56 40.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 40.8 0.22 ;
        RECT 0.82 0.22 0.98 0.48 ;
        RECT 3.22 0.22 3.38 0.48 ;
        RECT 8.62 0.22 8.78 0.48 ;
        RECT 14.02 0.22 14.18 0.48 ;
        RECT 19.42 0.22 19.58 0.48 ;
        RECT 24.82 0.22 24.98 0.48 ;
        RECT 30.22 0.22 30.38 0.48 ;
        RECT 35.62 0.22 35.78 0.48 ;
        RECT 39.52 0.22 39.68 0.71 ;
        RECT 0.75 0.48 1.05 0.78 ;
        RECT 3.15 0.48 3.45 0.78 ;
        RECT 8.55 0.48 8.85 0.78 ;
        RECT 13.95 0.48 14.25 0.78 ;
        RECT 19.35 0.48 19.65 0.78 ;
        RECT 24.75 0.48 25.05 0.78 ;
        RECT 30.15 0.48 30.45 0.78 ;
        RECT 35.55 0.48 35.85 0.78 ;
        RECT 39.68 0.48 40.05 0.71 ;
        RECT 39.75 0.71 40.05 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.15 0.4 0.45 0.99 ;
      RECT 0.45 0.4 0.57 1.41 ;
      RECT 1.95 0.4 2.25 0.9 ;
      RECT 4.12 0.4 6.45 0.76 ;
      RECT 7.95 0.4 8.18 0.92 ;
      RECT 8.18 0.4 8.25 0.88 ;
      RECT 8.25 0.4 8.37 0.78 ;
      RECT 9.75 0.4 11.85 0.76 ;
      RECT 13.35 0.4 13.58 0.92 ;
      RECT 13.58 0.4 13.65 0.88 ;
      RECT 13.65 0.4 13.77 0.78 ;
      RECT 15.15 0.4 17.25 0.76 ;
      RECT 18.75 0.4 18.98 0.92 ;
      RECT 18.98 0.4 19.05 0.88 ;
      RECT 19.05 0.4 19.17 0.78 ;
      RECT 20.55 0.4 22.65 0.76 ;
      RECT 24.15 0.4 24.38 0.92 ;
      RECT 24.38 0.4 24.45 0.88 ;
      RECT 24.45 0.4 24.57 0.78 ;
      RECT 25.95 0.4 28.05 0.76 ;
      RECT 29.55 0.4 29.78 0.92 ;
      RECT 29.78 0.4 29.85 0.88 ;
      RECT 29.85 0.4 29.97 0.78 ;
      RECT 31.35 0.4 33.45 0.76 ;
      RECT 34.95 0.4 35.18 0.92 ;
      RECT 35.18 0.4 35.25 0.88 ;
      RECT 35.25 0.4 35.37 0.78 ;
      RECT 36.75 0.4 38.55 0.935 ;
      RECT 38.55 0.4 38.62 0.99 ;
      RECT 38.62 0.4 38.85 1.95 ;
      RECT 4.12 0.76 6.52 0.93 ;
      RECT 6.52 0.76 6.68 2.23 ;
      RECT 7.72 0.76 7.95 1.11 ;
      RECT 9.75 0.76 11.92 0.93 ;
      RECT 11.92 0.76 12.08 2.23 ;
      RECT 13.12 0.76 13.35 1.11 ;
      RECT 15.15 0.76 17.32 0.93 ;
      RECT 17.32 0.76 17.48 2.23 ;
      RECT 18.52 0.76 18.75 1.11 ;
      RECT 20.55 0.76 22.72 0.93 ;
      RECT 22.72 0.76 22.88 2.23 ;
      RECT 23.92 0.76 24.15 1.11 ;
      RECT 25.95 0.76 28.12 0.93 ;
      RECT 28.12 0.76 28.28 2.23 ;
      RECT 29.32 0.76 29.55 1.11 ;
      RECT 31.35 0.76 33.52 0.93 ;
      RECT 33.52 0.76 33.68 2.23 ;
      RECT 34.72 0.76 34.95 1.11 ;
      RECT 1.95 0.9 2.55 0.93 ;
      RECT 2.55 0.9 2.97 0.96 ;
      RECT 4.12 0.93 6.265 1.13 ;
      RECT 9.75 0.93 11.665 0.99 ;
      RECT 15.15 0.93 17.065 0.99 ;
      RECT 20.55 0.93 22.465 0.99 ;
      RECT 25.95 0.93 27.865 0.99 ;
      RECT 31.35 0.93 33.265 0.99 ;
      RECT 36.75 0.935 38.25 0.99 ;
      RECT 0.57 0.96 0.75 1.41 ;
      RECT 2.55 0.96 3.45 0.97 ;
      RECT 2.55 0.97 4.12 1.13 ;
      RECT 0.22 0.99 0.45 1.34 ;
      RECT 10.35 0.99 11.665 1.53 ;
      RECT 15.75 0.99 17.065 1.53 ;
      RECT 21.15 0.99 22.465 1.53 ;
      RECT 26.55 0.99 27.865 1.53 ;
      RECT 31.95 0.99 33.265 1.53 ;
      RECT 37.35 0.99 37.635 1.32 ;
      RECT 7.65 1.11 7.95 1.41 ;
      RECT 13.05 1.11 13.35 1.41 ;
      RECT 18.45 1.11 18.75 1.41 ;
      RECT 23.85 1.11 24.15 1.41 ;
      RECT 29.25 1.11 29.55 1.41 ;
      RECT 34.65 1.11 34.95 1.41 ;
      RECT 38.85 1.11 39.08 1.55 ;
      RECT 39.08 1.11 39.45 1.41 ;
      RECT 2.55 1.13 3.98 1.2 ;
      RECT 4.65 1.13 5.85 1.55 ;
      RECT 5.85 1.13 6.265 1.62 ;
      RECT 2.62 1.2 3.98 1.34 ;
      RECT 37.35 1.32 37.65 1.62 ;
      RECT 10.05 1.53 11.665 1.55 ;
      RECT 15.45 1.53 17.065 1.55 ;
      RECT 20.85 1.53 22.465 1.55 ;
      RECT 26.25 1.53 27.865 1.55 ;
      RECT 31.65 1.53 33.265 1.55 ;
      RECT 37.05 1.53 37.35 1.83 ;
      RECT 4.65 1.55 5.25 1.62 ;
      RECT 10.05 1.55 10.35 1.83 ;
      RECT 10.35 1.55 10.65 1.62 ;
      RECT 11.25 1.55 11.665 1.62 ;
      RECT 15.45 1.55 15.75 1.83 ;
      RECT 15.75 1.55 16.05 1.62 ;
      RECT 16.65 1.55 17.065 1.62 ;
      RECT 20.85 1.55 21.15 1.83 ;
      RECT 21.15 1.55 21.45 1.62 ;
      RECT 22.05 1.55 22.465 1.62 ;
      RECT 26.25 1.55 26.55 1.83 ;
      RECT 26.55 1.55 26.85 1.62 ;
      RECT 27.45 1.55 27.865 1.62 ;
      RECT 31.65 1.55 31.95 1.83 ;
      RECT 31.95 1.55 32.25 1.62 ;
      RECT 32.85 1.55 33.265 1.62 ;
      RECT 10.35 1.62 10.58 1.76 ;
      RECT 15.75 1.62 15.98 1.76 ;
      RECT 21.15 1.62 21.38 1.76 ;
      RECT 26.55 1.62 26.78 1.76 ;
      RECT 31.95 1.62 32.18 1.76 ;
      RECT 37.35 1.62 37.58 1.76 ;
      RECT 2.25 1.95 2.55 2.25 ;
      RECT 8.85 1.95 9.15 2.25 ;
      RECT 14.25 1.95 14.55 2.25 ;
      RECT 19.65 1.95 19.95 2.25 ;
      RECT 25.05 1.95 25.35 2.25 ;
      RECT 30.45 1.95 30.75 2.25 ;
      RECT 35.85 1.95 36.15 2.25 ;
      RECT 38.55 1.95 38.85 2.25 ;
      RECT 38.85 2.09 39.01 2.7 ;
      RECT 6.52 2.23 6.82 2.39 ;
      RECT 6.82 2.23 6.98 2.44 ;
      RECT 8.62 2.23 8.85 2.39 ;
      RECT 11.92 2.23 12.22 2.39 ;
      RECT 12.22 2.23 12.38 2.44 ;
      RECT 14.02 2.23 14.25 2.39 ;
      RECT 17.32 2.23 17.62 2.39 ;
      RECT 17.62 2.23 17.78 2.44 ;
      RECT 19.42 2.23 19.65 2.39 ;
      RECT 22.72 2.23 23.02 2.39 ;
      RECT 23.02 2.23 23.18 2.44 ;
      RECT 24.82 2.23 25.05 2.39 ;
      RECT 28.12 2.23 28.42 2.39 ;
      RECT 28.42 2.23 28.58 2.44 ;
      RECT 30.22 2.23 30.45 2.39 ;
      RECT 33.52 2.23 33.82 2.39 ;
      RECT 33.82 2.23 33.98 2.44 ;
      RECT 35.62 2.23 35.85 2.39 ;
      RECT 2.32 2.25 2.55 2.44 ;
      RECT 8.85 2.25 9.08 2.39 ;
      RECT 14.25 2.25 14.48 2.39 ;
      RECT 19.65 2.25 19.88 2.39 ;
      RECT 25.05 2.25 25.28 2.39 ;
      RECT 30.45 2.25 30.68 2.39 ;
      RECT 35.85 2.25 36.08 2.39 ;
      RECT 38.69 2.25 38.85 2.7 ;
      RECT 0.45 2.37 0.57 2.88 ;
      RECT 0.57 2.37 0.75 2.82 ;
      RECT 3.45 2.37 3.57 3.38 ;
      RECT 3.57 2.37 3.75 2.82 ;
      RECT 39.01 2.37 39.15 2.7 ;
      RECT 8.62 2.39 8.78 2.63 ;
      RECT 14.02 2.39 14.18 2.63 ;
      RECT 19.42 2.39 19.58 2.63 ;
      RECT 24.82 2.39 24.98 2.63 ;
      RECT 30.22 2.39 30.38 2.63 ;
      RECT 35.62 2.39 35.78 2.63 ;
      RECT 39.15 2.4 39.75 2.7 ;
      RECT 0.22 2.44 0.45 2.58 ;
      RECT 2.32 2.44 3.08 2.6 ;
      RECT 3.08 2.44 3.45 3.38 ;
      RECT 6.82 2.44 7.28 2.47 ;
      RECT 12.22 2.44 12.68 2.47 ;
      RECT 17.62 2.44 18.08 2.47 ;
      RECT 23.02 2.44 23.48 2.47 ;
      RECT 28.42 2.44 28.88 2.47 ;
      RECT 33.82 2.44 34.28 2.47 ;
      RECT 6.82 2.47 8.62 2.6 ;
      RECT 12.22 2.47 14.02 2.6 ;
      RECT 17.62 2.47 19.42 2.6 ;
      RECT 23.02 2.47 24.82 2.6 ;
      RECT 28.42 2.47 30.22 2.6 ;
      RECT 33.82 2.47 35.62 2.6 ;
      RECT 0.15 2.58 0.45 2.88 ;
      RECT 2.62 2.6 3.08 2.93 ;
      RECT 7.12 2.6 8.62 2.63 ;
      RECT 12.52 2.6 14.02 2.63 ;
      RECT 17.92 2.6 19.42 2.63 ;
      RECT 23.32 2.6 24.82 2.63 ;
      RECT 28.72 2.6 30.22 2.63 ;
      RECT 34.12 2.6 35.62 2.63 ;
      RECT 7.185 2.63 8.18 2.7 ;
      RECT 12.585 2.63 13.58 2.7 ;
      RECT 17.985 2.63 18.98 2.7 ;
      RECT 23.385 2.63 24.38 2.7 ;
      RECT 28.785 2.63 29.78 2.7 ;
      RECT 34.185 2.63 35.18 2.7 ;
      RECT 7.35 2.7 7.65 3 ;
      RECT 7.65 2.7 8.18 2.81 ;
      RECT 12.75 2.7 13.05 3 ;
      RECT 13.05 2.7 13.58 2.81 ;
      RECT 18.15 2.7 18.45 3 ;
      RECT 18.45 2.7 18.98 2.81 ;
      RECT 23.55 2.7 23.85 3 ;
      RECT 23.85 2.7 24.38 2.81 ;
      RECT 28.95 2.7 29.25 3 ;
      RECT 29.25 2.7 29.78 2.81 ;
      RECT 34.35 2.7 34.65 3 ;
      RECT 34.65 2.7 35.18 2.81 ;
      RECT 38.69 2.7 38.85 3 ;
      RECT 38.85 2.7 39.08 3.02 ;
      RECT 5.85 2.79 6.265 3.38 ;
      RECT 11.25 2.79 11.665 3.38 ;
      RECT 16.65 2.79 17.065 3.38 ;
      RECT 22.05 2.79 22.465 3.38 ;
      RECT 27.45 2.79 27.865 3.38 ;
      RECT 32.85 2.79 33.265 3.38 ;
      RECT 38.55 2.79 38.69 3 ;
      RECT 6.265 2.8 6.45 3.38 ;
      RECT 11.665 2.8 11.85 3.38 ;
      RECT 17.065 2.8 17.25 3.38 ;
      RECT 22.465 2.8 22.65 3.38 ;
      RECT 27.865 2.8 28.05 3.38 ;
      RECT 33.265 2.8 33.45 3.38 ;
      RECT 2.43 2.855 2.62 2.93 ;
      RECT 6.45 2.855 6.57 3.38 ;
      RECT 7.23 2.855 7.35 3 ;
      RECT 11.85 2.855 11.97 3.38 ;
      RECT 12.63 2.855 12.75 3 ;
      RECT 17.25 2.855 17.37 3.38 ;
      RECT 18.03 2.855 18.15 3 ;
      RECT 22.65 2.855 22.77 3.38 ;
      RECT 23.43 2.855 23.55 3 ;
      RECT 28.05 2.855 28.17 3.38 ;
      RECT 28.83 2.855 28.95 3 ;
      RECT 33.45 2.855 33.57 3.38 ;
      RECT 34.23 2.855 34.35 3 ;
      RECT 5.62 2.86 5.85 3.03 ;
      RECT 11.02 2.86 11.25 3.03 ;
      RECT 16.42 2.86 16.65 3.03 ;
      RECT 21.82 2.86 22.05 3.03 ;
      RECT 27.22 2.86 27.45 3.03 ;
      RECT 32.62 2.86 32.85 3.03 ;
      RECT 38.43 3 38.85 3.38 ;
    LAYER Via1 ;
      RECT 1.405 0.685 1.595 0.875 ;
      RECT 2.005 0.685 2.195 0.875 ;
      RECT 38.605 0.685 38.795 0.875 ;
      RECT 9.805 0.745 9.995 0.935 ;
      RECT 15.205 0.745 15.395 0.935 ;
      RECT 20.605 0.745 20.795 0.935 ;
      RECT 26.005 0.745 26.195 0.935 ;
      RECT 31.405 0.745 31.595 0.935 ;
      RECT 36.805 0.745 36.995 0.935 ;
      RECT 0.505 1.165 0.695 1.355 ;
      RECT 7.105 1.165 7.295 1.355 ;
      RECT 7.705 1.165 7.895 1.355 ;
      RECT 12.505 1.165 12.695 1.355 ;
      RECT 13.105 1.165 13.295 1.355 ;
      RECT 17.905 1.165 18.095 1.355 ;
      RECT 18.505 1.165 18.695 1.355 ;
      RECT 23.305 1.165 23.495 1.355 ;
      RECT 23.905 1.165 24.095 1.355 ;
      RECT 28.705 1.165 28.895 1.355 ;
      RECT 29.305 1.165 29.495 1.355 ;
      RECT 34.105 1.165 34.295 1.355 ;
      RECT 34.705 1.165 34.895 1.355 ;
      RECT 4.705 1.375 4.895 1.565 ;
      RECT 5.905 1.375 6.095 1.565 ;
      RECT 11.305 1.375 11.495 1.565 ;
      RECT 16.705 1.375 16.895 1.565 ;
      RECT 22.105 1.375 22.295 1.565 ;
      RECT 27.505 1.375 27.695 1.565 ;
      RECT 32.905 1.375 33.095 1.565 ;
      RECT 10.105 1.585 10.295 1.775 ;
      RECT 15.505 1.585 15.695 1.775 ;
      RECT 20.905 1.585 21.095 1.775 ;
      RECT 26.305 1.585 26.495 1.775 ;
      RECT 31.705 1.585 31.895 1.775 ;
      RECT 37.105 1.585 37.295 1.775 ;
      RECT 2.905 1.795 3.095 1.985 ;
      RECT 38.605 2.005 38.795 2.195 ;
      RECT 1.705 2.215 1.895 2.405 ;
      RECT 5.905 2.215 6.095 2.405 ;
      RECT 9.505 2.215 9.695 2.405 ;
      RECT 11.305 2.215 11.495 2.405 ;
      RECT 14.905 2.215 15.095 2.405 ;
      RECT 16.705 2.215 16.895 2.405 ;
      RECT 20.305 2.215 20.495 2.405 ;
      RECT 22.105 2.215 22.295 2.405 ;
      RECT 25.705 2.215 25.895 2.405 ;
      RECT 27.505 2.215 27.695 2.405 ;
      RECT 31.105 2.215 31.295 2.405 ;
      RECT 32.905 2.215 33.095 2.405 ;
      RECT 36.505 2.215 36.695 2.405 ;
      RECT 0.505 2.425 0.695 2.615 ;
      RECT 3.505 2.425 3.695 2.615 ;
      RECT 38.905 2.425 39.095 2.615 ;
      RECT 39.505 2.455 39.695 2.645 ;
      RECT 5.905 2.845 6.095 3.035 ;
      RECT 11.305 2.845 11.495 3.035 ;
      RECT 16.705 2.845 16.895 3.035 ;
      RECT 22.105 2.845 22.295 3.035 ;
      RECT 27.505 2.845 27.695 3.035 ;
      RECT 32.905 2.845 33.095 3.035 ;
    LAYER Metal2 ;
      RECT 5.9 0.53 7.65 0.73 ;
      RECT 7.65 0.53 8.8 0.83 ;
      RECT 11.3 0.53 13.05 0.73 ;
      RECT 13.05 0.53 14.2 0.83 ;
      RECT 16.7 0.53 18.45 0.73 ;
      RECT 18.45 0.53 19.6 0.83 ;
      RECT 22.1 0.53 23.85 0.73 ;
      RECT 23.85 0.53 25 0.83 ;
      RECT 27.5 0.53 29.25 0.73 ;
      RECT 29.25 0.53 30.4 0.83 ;
      RECT 32.9 0.53 34.65 0.73 ;
      RECT 34.65 0.53 35.8 0.83 ;
      RECT 1.95 0.63 2 0.93 ;
      RECT 2 0.63 2.25 0.94 ;
      RECT 8.8 0.63 9.715 0.83 ;
      RECT 9.715 0.63 9.945 1.125 ;
      RECT 9.945 0.63 10.3 1.265 ;
      RECT 14.2 0.63 15.115 0.83 ;
      RECT 15.115 0.63 15.345 1.125 ;
      RECT 15.345 0.63 15.7 1.265 ;
      RECT 19.6 0.63 20.515 0.83 ;
      RECT 20.515 0.63 20.745 1.125 ;
      RECT 20.745 0.63 21.1 1.265 ;
      RECT 25 0.63 25.915 0.83 ;
      RECT 25.915 0.63 26.145 1.125 ;
      RECT 26.145 0.63 26.5 1.265 ;
      RECT 30.4 0.63 31.315 0.83 ;
      RECT 31.315 0.63 31.545 1.125 ;
      RECT 31.545 0.63 31.9 1.265 ;
      RECT 35.8 0.63 36.715 0.83 ;
      RECT 36.715 0.63 36.945 1.125 ;
      RECT 36.945 0.63 37.3 1.265 ;
      RECT 38.55 0.63 38.6 0.93 ;
      RECT 38.6 0.63 38.85 0.94 ;
      RECT 5.9 0.73 6.15 1.32 ;
      RECT 11.3 0.73 11.55 1.32 ;
      RECT 16.7 0.73 16.95 1.32 ;
      RECT 22.1 0.73 22.35 1.32 ;
      RECT 27.5 0.73 27.75 1.32 ;
      RECT 32.9 0.73 33.15 1.32 ;
      RECT 2.25 0.74 3.1 0.94 ;
      RECT 38.85 0.74 40.1 0.94 ;
      RECT 40.1 0.74 40.3 1.99 ;
      RECT 7.65 0.83 8.885 0.915 ;
      RECT 13.05 0.83 14.285 0.915 ;
      RECT 18.45 0.83 19.685 0.915 ;
      RECT 23.85 0.83 25.085 0.915 ;
      RECT 29.25 0.83 30.485 0.915 ;
      RECT 34.65 0.83 35.885 0.915 ;
      RECT 4.4 0.89 4.9 1.32 ;
      RECT 7.65 0.915 8.055 1.36 ;
      RECT 8.055 0.915 8.655 1.125 ;
      RECT 13.05 0.915 13.455 1.36 ;
      RECT 13.455 0.915 14.055 1.125 ;
      RECT 18.45 0.915 18.855 1.36 ;
      RECT 18.855 0.915 19.455 1.125 ;
      RECT 23.85 0.915 24.255 1.36 ;
      RECT 24.255 0.915 24.855 1.125 ;
      RECT 29.25 0.915 29.655 1.36 ;
      RECT 29.655 0.915 30.255 1.125 ;
      RECT 34.65 0.915 35.055 1.36 ;
      RECT 35.055 0.915 35.655 1.125 ;
      RECT 2.9 0.94 3.1 1.36 ;
      RECT 0.45 1.11 0.75 1.41 ;
      RECT 3.1 1.16 3.7 1.36 ;
      RECT 8.055 1.16 9.2 1.36 ;
      RECT 9.2 1.16 9.4 1.37 ;
      RECT 13.455 1.16 14.6 1.36 ;
      RECT 14.6 1.16 14.8 1.37 ;
      RECT 18.855 1.16 20 1.36 ;
      RECT 20 1.16 20.2 1.37 ;
      RECT 24.255 1.16 25.4 1.36 ;
      RECT 25.4 1.16 25.6 1.37 ;
      RECT 29.655 1.16 30.8 1.36 ;
      RECT 30.8 1.16 31 1.37 ;
      RECT 35.055 1.16 36.2 1.36 ;
      RECT 36.2 1.16 36.4 1.37 ;
      RECT 10.015 1.265 10.3 1.53 ;
      RECT 15.415 1.265 15.7 1.53 ;
      RECT 20.815 1.265 21.1 1.53 ;
      RECT 26.215 1.265 26.5 1.53 ;
      RECT 31.615 1.265 31.9 1.53 ;
      RECT 37.015 1.265 37.3 1.53 ;
      RECT 4.4 1.32 4.65 1.78 ;
      RECT 4.65 1.32 4.95 1.62 ;
      RECT 5.85 1.32 6.15 1.62 ;
      RECT 11.25 1.32 11.55 1.62 ;
      RECT 16.65 1.32 16.95 1.62 ;
      RECT 22.05 1.32 22.35 1.62 ;
      RECT 27.45 1.32 27.75 1.62 ;
      RECT 32.85 1.32 33.15 1.62 ;
      RECT 3.5 1.36 3.7 2.305 ;
      RECT 7.65 1.36 7.95 1.41 ;
      RECT 13.05 1.36 13.35 1.41 ;
      RECT 18.45 1.36 18.75 1.41 ;
      RECT 23.85 1.36 24.15 1.41 ;
      RECT 29.25 1.36 29.55 1.41 ;
      RECT 34.65 1.36 34.95 1.41 ;
      RECT 9.2 1.37 9.5 1.57 ;
      RECT 9.5 1.37 9.7 1.58 ;
      RECT 14.6 1.37 14.9 1.57 ;
      RECT 14.9 1.37 15.1 1.58 ;
      RECT 20 1.37 20.3 1.57 ;
      RECT 20.3 1.37 20.5 1.58 ;
      RECT 25.4 1.37 25.7 1.57 ;
      RECT 25.7 1.37 25.9 1.58 ;
      RECT 30.8 1.37 31.1 1.57 ;
      RECT 31.1 1.37 31.3 1.58 ;
      RECT 36.2 1.37 36.5 1.57 ;
      RECT 36.5 1.37 36.7 1.58 ;
      RECT 0.5 1.41 0.7 2.37 ;
      RECT 10.015 1.53 10.35 1.58 ;
      RECT 15.415 1.53 15.75 1.58 ;
      RECT 20.815 1.53 21.15 1.58 ;
      RECT 26.215 1.53 26.55 1.58 ;
      RECT 31.615 1.53 31.95 1.58 ;
      RECT 37.015 1.53 37.35 1.58 ;
      RECT 4.1 1.58 4.4 1.78 ;
      RECT 9.5 1.58 10.05 1.78 ;
      RECT 10.05 1.58 10.35 1.83 ;
      RECT 14.9 1.58 15.45 1.78 ;
      RECT 15.45 1.58 15.75 1.83 ;
      RECT 20.3 1.58 20.85 1.78 ;
      RECT 20.85 1.58 21.15 1.83 ;
      RECT 25.7 1.58 26.25 1.78 ;
      RECT 26.25 1.58 26.55 1.83 ;
      RECT 31.1 1.58 31.65 1.78 ;
      RECT 31.65 1.58 31.95 1.83 ;
      RECT 36.5 1.58 37.05 1.78 ;
      RECT 37.05 1.58 37.35 1.83 ;
      RECT 4.1 1.78 4.3 3.25 ;
      RECT 38.9 1.79 40.1 1.95 ;
      RECT 10.1 1.83 10.3 3.04 ;
      RECT 15.5 1.83 15.7 3.04 ;
      RECT 20.9 1.83 21.1 3.04 ;
      RECT 26.3 1.83 26.5 3.04 ;
      RECT 31.7 1.83 31.9 3.04 ;
      RECT 37.1 1.83 37.3 3.04 ;
      RECT 38.55 1.95 40.1 1.99 ;
      RECT 38.55 1.99 39.185 2.25 ;
      RECT 39.5 1.99 40 2.2 ;
      RECT 39.5 2.2 39.75 2.305 ;
      RECT 38.6 2.25 39.185 2.305 ;
      RECT 3.5 2.305 3.855 2.37 ;
      RECT 38.6 2.305 39.855 2.45 ;
      RECT 0.45 2.37 0.75 2.67 ;
      RECT 3.45 2.37 3.855 2.445 ;
      RECT 3.45 2.445 4.1 3.25 ;
      RECT 38.6 2.45 40 2.63 ;
      RECT 38.6 2.63 40.3 3.04 ;
      RECT 0.5 2.67 0.8 2.85 ;
      RECT 5.85 2.79 6.15 3.05 ;
      RECT 11.25 2.79 11.55 3.05 ;
      RECT 16.65 2.79 16.95 3.05 ;
      RECT 22.05 2.79 22.35 3.05 ;
      RECT 27.45 2.79 27.75 3.05 ;
      RECT 32.85 2.79 33.15 3.05 ;
      RECT 9.5 2.84 9.7 3.25 ;
      RECT 9.7 2.84 10.1 3.04 ;
      RECT 14.9 2.84 15.1 3.25 ;
      RECT 15.1 2.84 15.5 3.04 ;
      RECT 20.3 2.84 20.5 3.25 ;
      RECT 20.5 2.84 20.9 3.04 ;
      RECT 25.7 2.84 25.9 3.25 ;
      RECT 25.9 2.84 26.3 3.04 ;
      RECT 31.1 2.84 31.3 3.25 ;
      RECT 31.3 2.84 31.7 3.04 ;
      RECT 36.5 2.84 36.7 3.25 ;
      RECT 36.7 2.84 37.1 3.04 ;
      RECT 0.5 2.85 1.3 3.05 ;
      RECT 0.5 3.05 3.45 3.25 ;
      RECT 5.85 3.05 9.5 3.09 ;
      RECT 11.25 3.05 14.9 3.09 ;
      RECT 16.65 3.05 20.3 3.09 ;
      RECT 22.05 3.05 25.7 3.09 ;
      RECT 27.45 3.05 31.1 3.09 ;
      RECT 32.85 3.05 36.5 3.09 ;
      RECT 5.9 3.09 9.5 3.25 ;
      RECT 11.3 3.09 14.9 3.25 ;
      RECT 16.7 3.09 20.3 3.25 ;
      RECT 22.1 3.09 25.7 3.25 ;
      RECT 27.5 3.09 31.1 3.25 ;
      RECT 32.9 3.09 36.5 3.25 ;
  END
END dpe8_1

END LIBRARY

# dpe8_1: written by fendo.lef from the finished layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dpe8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dpe8_1 0 0 ;
  SIZE 37.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.77 1.32 2 1.76 ;
        RECT 2 1.32 2.07 1.62 ;
        RECT 1.24 1.6 1.4 1.97 ;
        RECT 1.4 1.6 1.77 1.76 ;
        RECT 0.27 1.74 0.57 1.81 ;
        RECT 0.27 1.81 0.57 2.04 ;
        RECT 0.57 1.81 1.24 1.97 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.69 1.59 8.15 2.29 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.49 1.59 12.95 2.29 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.29 1.59 17.75 2.29 ;
    END
  END P3
  PIN P4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.09 1.59 22.55 2.29 ;
    END
  END P4
  PIN P5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.89 1.59 27.35 2.29 ;
    END
  END P5
  PIN P6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 31.69 1.59 32.15 2.29 ;
    END
  END P6
  PIN P7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 34.39 1.17 34.85 1.77 ;
    END
  END P7
  PIN LA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.09 1.06 4.55 1.84 ;
    END
  END LA
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6058 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.57 1.32 3.64 2.04 ;
        RECT 3.64 1.32 3.87 2.18 ;
        RECT 7.17 1.74 7.47 2.04 ;
        RECT 11.97 1.74 12.27 2.04 ;
        RECT 16.77 1.74 17.07 2.04 ;
        RECT 21.57 1.74 21.87 2.04 ;
        RECT 26.37 1.74 26.67 2.04 ;
        RECT 31.17 1.74 31.47 2.04 ;
        RECT 34.47 1.95 34.77 2.67 ;
        RECT 3.87 2.02 4.1 2.16 ;
        RECT 3.87 2.16 4.17 2.46 ;
        RECT 34.77 2.16 35.07 2.46 ;
      LAYER Metal2 ;
        RECT 7.17 1.74 7.47 2.16 ;
        RECT 11.97 1.74 12.27 2.16 ;
        RECT 16.77 1.74 17.07 2.16 ;
        RECT 21.57 1.74 21.87 2.16 ;
        RECT 26.37 1.74 26.67 2.16 ;
        RECT 31.17 1.74 31.47 2.16 ;
        RECT 3.78 2.16 4.26 2.46 ;
        RECT 7.08 2.16 7.56 2.46 ;
        RECT 11.88 2.16 12.36 2.46 ;
        RECT 16.68 2.16 17.16 2.46 ;
        RECT 21.48 2.16 21.96 2.46 ;
        RECT 26.28 2.16 26.76 2.46 ;
        RECT 31.08 2.16 31.56 2.46 ;
        RECT 34.68 2.16 35.16 2.46 ;
    END
  END CLK
  PIN EP0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 0.63 1.77 0.99 ;
        RECT 2.97 1.74 3.27 2.04 ;
        RECT 1.47 2.4 1.77 3 ;
      LAYER Metal2 ;
        RECT 1.47 0.69 1.77 0.99 ;
        RECT 1.52 0.99 1.72 2.21 ;
        RECT 2.97 1.74 3.27 2.41 ;
        RECT 3.27 2 3.52 2.41 ;
        RECT 1.52 2.21 2.32 2.4 ;
        RECT 1.47 2.4 2.12 2.41 ;
        RECT 2.12 2.4 2.32 2.42 ;
        RECT 1.47 2.41 1.77 2.7 ;
        RECT 2.97 2.41 3.22 2.62 ;
        RECT 2.12 2.42 2.97 2.62 ;
    END
  END EP0
  PIN EP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.67 0.69 8.97 0.99 ;
        RECT 8.74 0.99 8.9 2.47 ;
        RECT 8.44 1.81 8.74 2.18 ;
        RECT 7.54 2.47 8.67 2.58 ;
        RECT 8.67 2.47 8.9 2.79 ;
        RECT 7.47 2.58 8.67 2.63 ;
        RECT 7.47 2.63 7.77 2.88 ;
        RECT 8.67 2.79 8.97 3.09 ;
    END
  END EP1
  PIN EP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.47 0.69 13.77 0.99 ;
        RECT 13.54 0.99 13.7 2.47 ;
        RECT 13.24 1.81 13.54 2.18 ;
        RECT 12.34 2.47 13.47 2.58 ;
        RECT 13.47 2.47 13.7 2.79 ;
        RECT 12.27 2.58 13.47 2.63 ;
        RECT 12.27 2.63 12.57 2.88 ;
        RECT 13.47 2.79 13.77 3.09 ;
    END
  END EP2
  PIN EP3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.27 0.69 18.57 0.99 ;
        RECT 18.34 0.99 18.5 2.47 ;
        RECT 18.04 1.81 18.34 2.18 ;
        RECT 17.14 2.47 18.27 2.58 ;
        RECT 18.27 2.47 18.5 2.79 ;
        RECT 17.07 2.58 18.27 2.63 ;
        RECT 17.07 2.63 17.37 2.88 ;
        RECT 18.27 2.79 18.57 3.09 ;
    END
  END EP3
  PIN EP4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.07 0.69 23.37 0.99 ;
        RECT 23.14 0.99 23.3 2.47 ;
        RECT 22.84 1.81 23.14 2.18 ;
        RECT 21.94 2.47 23.07 2.58 ;
        RECT 23.07 2.47 23.3 2.79 ;
        RECT 21.87 2.58 23.07 2.63 ;
        RECT 21.87 2.63 22.17 2.88 ;
        RECT 23.07 2.79 23.37 3.09 ;
    END
  END EP4
  PIN EP5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 27.87 0.69 28.17 0.99 ;
        RECT 27.94 0.99 28.1 2.47 ;
        RECT 27.64 1.81 27.94 2.18 ;
        RECT 26.74 2.47 27.87 2.58 ;
        RECT 27.87 2.47 28.1 2.79 ;
        RECT 26.67 2.58 27.87 2.63 ;
        RECT 26.67 2.63 26.97 2.88 ;
        RECT 27.87 2.79 28.17 3.09 ;
    END
  END EP5
  PIN EP6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 32.67 0.69 32.97 0.99 ;
        RECT 32.74 0.99 32.9 2.47 ;
        RECT 32.44 1.81 32.74 2.18 ;
        RECT 31.54 2.47 32.67 2.58 ;
        RECT 32.67 2.47 32.9 2.79 ;
        RECT 31.47 2.58 32.67 2.63 ;
        RECT 31.47 2.63 31.77 2.88 ;
        RECT 32.67 2.79 32.97 3.09 ;
    END
  END EP6
  PIN EP7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 36.87 0.63 37.17 0.93 ;
        RECT 36.87 0.93 37.1 1.34 ;
        RECT 36.57 1.11 36.87 1.41 ;
        RECT 35.37 1.32 35.67 1.55 ;
        RECT 35.67 1.39 36.2 1.55 ;
        RECT 35.37 1.55 35.67 1.62 ;
        RECT 36.04 1.55 36.2 1.95 ;
        RECT 35.97 1.95 36.27 2.25 ;
        RECT 36.57 2.4 37.17 2.7 ;
      LAYER Metal2 ;
        RECT 36.57 1.11 36.87 1.32 ;
        RECT 35.42 1.16 36.57 1.32 ;
        RECT 35.37 1.32 36.57 1.36 ;
        RECT 36.57 1.32 36.87 1.41 ;
        RECT 35.37 1.36 35.67 1.62 ;
        RECT 35.12 1.37 35.37 1.78 ;
        RECT 35.37 1.62 35.62 1.78 ;
        RECT 35.42 1.78 35.62 2.63 ;
        RECT 36.57 2.4 36.87 2.7 ;
        RECT 35.42 2.63 36.57 2.83 ;
        RECT 36.57 2.7 36.82 2.83 ;
    END
  END EP7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 3 1.17 3.3 ;
        RECT 2.07 3 2.37 3.3 ;
        RECT 3.87 3 4.17 3.3 ;
        RECT 6.27 3 6.57 3.22 ;
        RECT 8.07 3 8.37 3.22 ;
        RECT 11.07 3 11.37 3.22 ;
        RECT 12.87 3 13.17 3.22 ;
        RECT 15.87 3 16.17 3.22 ;
        RECT 17.67 3 17.97 3.22 ;
        RECT 20.67 3 20.97 3.22 ;
        RECT 22.47 3 22.77 3.22 ;
        RECT 25.47 3 25.77 3.22 ;
        RECT 27.27 3 27.57 3.22 ;
        RECT 30.27 3 30.57 3.22 ;
        RECT 32.07 3 32.37 3.22 ;
        RECT 34.47 3 34.77 3.3 ;
        RECT 36.27 3 36.57 3.22 ;
        RECT 5.74 3.22 6.57 3.3 ;
        RECT 7.54 3.22 8.37 3.3 ;
        RECT 10.54 3.22 11.37 3.3 ;
        RECT 12.34 3.22 13.17 3.3 ;
        RECT 15.34 3.22 16.17 3.3 ;
        RECT 17.14 3.22 17.97 3.3 ;
        RECT 20.14 3.22 20.97 3.3 ;
        RECT 21.94 3.22 22.77 3.3 ;
        RECT 24.94 3.22 25.77 3.3 ;
        RECT 26.74 3.22 27.57 3.3 ;
        RECT 29.74 3.22 30.57 3.3 ;
        RECT 31.54 3.22 32.37 3.3 ;
        RECT 36.27 3.22 36.8 3.3 ;
        RECT 0.94 3.3 1.1 3.56 ;
        RECT 2.14 3.3 2.3 3.56 ;
        RECT 3.94 3.3 4.1 3.56 ;
        RECT 5.74 3.3 6.5 3.56 ;
        RECT 7.54 3.3 8.3 3.56 ;
        RECT 10.54 3.3 11.3 3.56 ;
        RECT 12.34 3.3 13.1 3.56 ;
        RECT 15.34 3.3 16.1 3.56 ;
        RECT 17.14 3.3 17.9 3.56 ;
        RECT 20.14 3.3 20.9 3.56 ;
        RECT 21.94 3.3 22.7 3.56 ;
        RECT 24.94 3.3 25.7 3.56 ;
        RECT 26.74 3.3 27.5 3.56 ;
        RECT 29.74 3.3 30.5 3.56 ;
        RECT 31.54 3.3 32.3 3.56 ;
        RECT 34.54 3.3 34.7 3.56 ;
        RECT 36.34 3.3 36.8 3.56 ;
        RECT 0 3.56 37.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 37.44 0.22 ;
        RECT 0.94 0.22 1.1 0.48 ;
        RECT 3.34 0.22 3.5 0.48 ;
        RECT 8.14 0.22 8.3 0.48 ;
        RECT 12.94 0.22 13.1 0.48 ;
        RECT 17.74 0.22 17.9 0.48 ;
        RECT 22.54 0.22 22.7 0.48 ;
        RECT 27.34 0.22 27.5 0.48 ;
        RECT 32.14 0.22 32.3 0.48 ;
        RECT 36.34 0.22 36.5 0.48 ;
        RECT 0.87 0.48 1.17 0.78 ;
        RECT 3.27 0.48 3.57 0.78 ;
        RECT 8.07 0.48 8.37 0.78 ;
        RECT 12.87 0.48 13.17 0.78 ;
        RECT 17.67 0.48 17.97 0.78 ;
        RECT 22.47 0.48 22.77 0.78 ;
        RECT 27.27 0.48 27.57 0.78 ;
        RECT 32.07 0.48 32.37 0.78 ;
        RECT 36.27 0.48 36.57 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.27 0.4 0.57 0.88 ;
      RECT 0.57 0.4 0.69 1.41 ;
      RECT 2.07 0.4 3.09 0.78 ;
      RECT 3.75 0.4 6.8 0.76 ;
      RECT 7.47 0.4 7.89 0.88 ;
      RECT 9.27 0.4 11.6 0.76 ;
      RECT 12.27 0.4 12.69 1.34 ;
      RECT 14.07 0.4 16.4 0.76 ;
      RECT 17.07 0.4 17.49 1.34 ;
      RECT 18.87 0.4 21.2 0.76 ;
      RECT 21.87 0.4 22.29 1.34 ;
      RECT 23.67 0.4 26 0.76 ;
      RECT 26.67 0.4 27.09 1.34 ;
      RECT 28.47 0.4 30.8 0.76 ;
      RECT 31.47 0.4 31.89 1.34 ;
      RECT 33.27 0.4 36.09 0.78 ;
      RECT 3.75 0.76 7.47 0.78 ;
      RECT 9.27 0.76 12.27 0.99 ;
      RECT 14.07 0.76 17.07 0.99 ;
      RECT 18.87 0.76 21.87 0.99 ;
      RECT 23.67 0.76 26.67 0.99 ;
      RECT 28.47 0.76 31.47 0.99 ;
      RECT 2.07 0.78 2.37 0.99 ;
      RECT 2.37 0.78 2.97 0.88 ;
      RECT 3.87 0.78 7.47 0.825 ;
      RECT 33.27 0.78 35.67 0.925 ;
      RECT 35.67 0.78 35.97 0.99 ;
      RECT 3.87 0.825 4.17 0.88 ;
      RECT 4.47 0.825 4.77 0.88 ;
      RECT 4.785 0.825 7.47 0.88 ;
      RECT 0.34 0.88 0.57 1.34 ;
      RECT 5.07 0.88 5.74 0.99 ;
      RECT 5.74 0.88 7.89 1.34 ;
      RECT 33.27 0.925 35.07 0.935 ;
      RECT 35.07 0.925 35.37 0.99 ;
      RECT 33.27 0.935 34.77 0.99 ;
      RECT 0.69 0.96 0.87 1.41 ;
      RECT 7.89 0.96 8.07 1.34 ;
      RECT 8.07 0.96 8.37 1.41 ;
      RECT 12.69 0.96 12.87 1.34 ;
      RECT 12.87 0.96 13.17 1.41 ;
      RECT 17.49 0.96 17.67 1.34 ;
      RECT 17.67 0.96 17.97 1.41 ;
      RECT 22.29 0.96 22.47 1.34 ;
      RECT 22.47 0.96 22.77 1.41 ;
      RECT 27.09 0.96 27.27 1.34 ;
      RECT 27.27 0.96 27.57 1.41 ;
      RECT 31.89 0.96 32.07 1.34 ;
      RECT 32.07 0.96 32.37 1.41 ;
      RECT 10.54 0.99 12.27 1.34 ;
      RECT 15.34 0.99 17.07 1.34 ;
      RECT 20.14 0.99 21.87 1.34 ;
      RECT 24.94 0.99 26.67 1.34 ;
      RECT 29.74 0.99 31.47 1.34 ;
      RECT 5.74 1.34 6.8 1.53 ;
      RECT 10.54 1.34 10.77 1.55 ;
      RECT 10.77 1.34 11.44 1.62 ;
      RECT 11.44 1.34 11.6 2.4 ;
      RECT 15.34 1.34 15.57 1.55 ;
      RECT 15.57 1.34 16.24 1.62 ;
      RECT 16.24 1.34 16.4 2.4 ;
      RECT 20.14 1.34 20.37 1.55 ;
      RECT 20.37 1.34 21.04 1.62 ;
      RECT 21.04 1.34 21.2 2.4 ;
      RECT 24.94 1.34 25.17 1.55 ;
      RECT 25.17 1.34 25.84 1.62 ;
      RECT 25.84 1.34 26 2.4 ;
      RECT 29.74 1.34 29.97 1.55 ;
      RECT 29.97 1.34 30.64 1.62 ;
      RECT 30.64 1.34 30.8 2.4 ;
      RECT 2.37 1.53 2.67 2.23 ;
      RECT 5.07 1.53 6.8 1.55 ;
      RECT 5.07 1.55 5.37 1.83 ;
      RECT 5.97 1.55 6.8 1.62 ;
      RECT 6.64 1.62 6.8 2.4 ;
      RECT 9.57 1.74 9.87 2.25 ;
      RECT 14.37 1.74 14.67 2.25 ;
      RECT 19.17 1.74 19.47 2.25 ;
      RECT 23.97 1.74 24.27 2.25 ;
      RECT 28.77 1.74 29.07 2.25 ;
      RECT 33.57 1.74 33.87 2.25 ;
      RECT 9.87 1.81 10.17 2.25 ;
      RECT 14.67 1.81 14.97 2.25 ;
      RECT 19.47 1.81 19.77 2.25 ;
      RECT 24.27 1.81 24.57 2.25 ;
      RECT 29.07 1.81 29.37 2.25 ;
      RECT 33.87 1.81 34.1 1.95 ;
      RECT 5.07 1.83 5.3 2.16 ;
      RECT 33.87 1.95 34.17 2.25 ;
      RECT 4.47 2.16 4.77 2.46 ;
      RECT 4.77 2.16 5.3 2.39 ;
      RECT 35.37 2.16 35.67 2.46 ;
      RECT 2.14 2.23 2.67 2.44 ;
      RECT 0.57 2.37 0.69 3.38 ;
      RECT 0.69 2.37 0.87 2.82 ;
      RECT 9.27 2.37 9.57 2.7 ;
      RECT 14.07 2.37 14.37 2.7 ;
      RECT 18.87 2.37 19.17 2.7 ;
      RECT 23.67 2.37 23.97 2.7 ;
      RECT 28.47 2.37 28.77 2.7 ;
      RECT 33.27 2.37 33.57 2.7 ;
      RECT 5.97 2.4 6.8 2.63 ;
      RECT 10.77 2.4 11.6 2.63 ;
      RECT 15.57 2.4 16.4 2.63 ;
      RECT 20.37 2.4 21.2 2.63 ;
      RECT 25.17 2.4 26 2.63 ;
      RECT 29.97 2.4 30.8 2.63 ;
      RECT 0.34 2.44 0.57 2.8 ;
      RECT 2.14 2.44 2.9 2.63 ;
      RECT 5.67 2.44 5.97 2.63 ;
      RECT 10.47 2.44 10.77 2.63 ;
      RECT 15.27 2.44 15.57 2.63 ;
      RECT 20.07 2.44 20.37 2.63 ;
      RECT 24.87 2.44 25.17 2.63 ;
      RECT 29.67 2.44 29.97 2.63 ;
      RECT 35.44 2.46 35.67 2.65 ;
      RECT 6.8 2.47 6.87 2.63 ;
      RECT 6.87 2.47 7.1 2.7 ;
      RECT 11.6 2.47 11.67 2.63 ;
      RECT 11.67 2.47 11.9 2.7 ;
      RECT 16.4 2.47 16.47 2.63 ;
      RECT 16.47 2.47 16.7 2.7 ;
      RECT 21.2 2.47 21.27 2.63 ;
      RECT 21.27 2.47 21.5 2.7 ;
      RECT 26 2.47 26.07 2.63 ;
      RECT 26.07 2.47 26.3 2.7 ;
      RECT 30.8 2.47 30.87 2.63 ;
      RECT 30.87 2.47 31.1 2.7 ;
      RECT 2.74 2.63 2.9 2.855 ;
      RECT 5.67 2.63 6.845 2.695 ;
      RECT 10.47 2.63 11.645 2.695 ;
      RECT 15.27 2.63 16.445 2.695 ;
      RECT 20.07 2.63 21.245 2.695 ;
      RECT 24.87 2.63 26.045 2.695 ;
      RECT 29.67 2.63 30.845 2.695 ;
      RECT 35.44 2.65 35.9 2.8 ;
      RECT 5.67 2.695 6.87 2.82 ;
      RECT 10.47 2.695 11.67 2.82 ;
      RECT 15.27 2.695 16.47 2.82 ;
      RECT 20.07 2.695 21.27 2.82 ;
      RECT 24.87 2.695 26.07 2.82 ;
      RECT 29.67 2.695 30.87 2.82 ;
      RECT 6.87 2.7 7.17 2.82 ;
      RECT 11.67 2.7 11.97 2.82 ;
      RECT 16.47 2.7 16.77 2.82 ;
      RECT 21.27 2.7 21.57 2.82 ;
      RECT 26.07 2.7 26.37 2.82 ;
      RECT 30.87 2.7 31.17 2.82 ;
      RECT 3.27 2.79 3.57 3 ;
      RECT 0.27 2.8 0.57 3.38 ;
      RECT 35.07 2.8 35.37 3 ;
      RECT 35.37 2.8 35.9 3.03 ;
      RECT 5.67 2.82 6.09 2.88 ;
      RECT 6.75 2.82 7.17 3.22 ;
      RECT 10.47 2.82 10.89 2.88 ;
      RECT 11.55 2.82 11.97 3.22 ;
      RECT 15.27 2.82 15.69 2.88 ;
      RECT 16.35 2.82 16.77 3.22 ;
      RECT 20.07 2.82 20.49 2.88 ;
      RECT 21.15 2.82 21.57 3.22 ;
      RECT 24.87 2.82 25.29 2.88 ;
      RECT 25.95 2.82 26.37 3.22 ;
      RECT 29.67 2.82 30.09 2.88 ;
      RECT 30.75 2.82 31.17 3.22 ;
      RECT 2.55 2.855 3.27 3.02 ;
      RECT 5.74 2.88 6.09 3.04 ;
      RECT 10.54 2.88 10.89 3.04 ;
      RECT 15.34 2.88 15.69 3.04 ;
      RECT 20.14 2.88 20.49 3.04 ;
      RECT 24.94 2.88 25.29 3.04 ;
      RECT 29.74 2.88 30.09 3.04 ;
      RECT 3.27 3 3.69 3.38 ;
      RECT 34.95 3 35.37 3.38 ;
      RECT 6.75 3.22 7.36 3.38 ;
      RECT 11.55 3.22 12.16 3.38 ;
      RECT 16.35 3.22 16.96 3.38 ;
      RECT 21.15 3.22 21.76 3.38 ;
      RECT 25.95 3.22 26.56 3.38 ;
      RECT 30.75 3.22 31.36 3.38 ;
    LAYER Via1 ;
      RECT 2.725 0.635 2.915 0.825 ;
      RECT 3.925 0.635 4.115 0.825 ;
      RECT 1.525 0.745 1.715 0.935 ;
      RECT 2.125 0.745 2.315 0.935 ;
      RECT 9.325 0.745 9.515 0.935 ;
      RECT 14.125 0.745 14.315 0.935 ;
      RECT 18.925 0.745 19.115 0.935 ;
      RECT 23.725 0.745 23.915 0.935 ;
      RECT 28.525 0.745 28.715 0.935 ;
      RECT 33.325 0.745 33.515 0.935 ;
      RECT 0.625 1.165 0.815 1.355 ;
      RECT 8.125 1.165 8.315 1.355 ;
      RECT 12.925 1.165 13.115 1.355 ;
      RECT 17.725 1.165 17.915 1.355 ;
      RECT 22.525 1.165 22.715 1.355 ;
      RECT 27.325 1.165 27.515 1.355 ;
      RECT 32.125 1.165 32.315 1.355 ;
      RECT 36.625 1.165 36.815 1.355 ;
      RECT 6.025 1.375 6.215 1.565 ;
      RECT 10.825 1.375 11.015 1.565 ;
      RECT 15.625 1.375 15.815 1.565 ;
      RECT 20.425 1.375 20.615 1.565 ;
      RECT 25.225 1.375 25.415 1.565 ;
      RECT 30.025 1.375 30.215 1.565 ;
      RECT 35.425 1.375 35.615 1.565 ;
      RECT 2.425 1.585 2.615 1.775 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 7.225 1.795 7.415 1.985 ;
      RECT 9.625 1.795 9.815 1.985 ;
      RECT 12.025 1.795 12.215 1.985 ;
      RECT 14.425 1.795 14.615 1.985 ;
      RECT 16.825 1.795 17.015 1.985 ;
      RECT 19.225 1.795 19.415 1.985 ;
      RECT 21.625 1.795 21.815 1.985 ;
      RECT 24.025 1.795 24.215 1.985 ;
      RECT 26.425 1.795 26.615 1.985 ;
      RECT 28.825 1.795 29.015 1.985 ;
      RECT 31.225 1.795 31.415 1.985 ;
      RECT 33.625 1.795 33.815 1.985 ;
      RECT 3.925 2.215 4.115 2.405 ;
      RECT 4.525 2.215 4.715 2.405 ;
      RECT 34.825 2.215 35.015 2.405 ;
      RECT 0.625 2.425 0.815 2.615 ;
      RECT 1.525 2.455 1.715 2.645 ;
      RECT 6.025 2.455 6.215 2.645 ;
      RECT 9.325 2.455 9.515 2.645 ;
      RECT 10.825 2.455 11.015 2.645 ;
      RECT 14.125 2.455 14.315 2.645 ;
      RECT 15.625 2.455 15.815 2.645 ;
      RECT 18.925 2.455 19.115 2.645 ;
      RECT 20.425 2.455 20.615 2.645 ;
      RECT 23.725 2.455 23.915 2.645 ;
      RECT 25.225 2.455 25.415 2.645 ;
      RECT 28.525 2.455 28.715 2.645 ;
      RECT 30.025 2.455 30.215 2.645 ;
      RECT 33.325 2.455 33.515 2.645 ;
      RECT 36.625 2.455 36.815 2.645 ;
      RECT 6.925 2.855 7.115 3.045 ;
      RECT 11.725 2.855 11.915 3.045 ;
      RECT 16.525 2.855 16.715 3.045 ;
      RECT 21.325 2.855 21.515 3.045 ;
      RECT 26.125 2.855 26.315 3.045 ;
      RECT 30.925 2.855 31.115 3.045 ;
    LAYER Metal2 ;
      RECT 6.32 0.53 6.82 0.63 ;
      RECT 7.52 0.53 9.52 0.63 ;
      RECT 11.12 0.53 11.62 0.63 ;
      RECT 12.32 0.53 14.32 0.63 ;
      RECT 15.92 0.53 16.42 0.63 ;
      RECT 17.12 0.53 19.12 0.63 ;
      RECT 20.72 0.53 21.22 0.63 ;
      RECT 21.92 0.53 23.92 0.63 ;
      RECT 25.52 0.53 26.02 0.63 ;
      RECT 26.72 0.53 28.72 0.63 ;
      RECT 30.32 0.53 30.82 0.63 ;
      RECT 31.52 0.53 33.52 0.63 ;
      RECT 2.67 0.58 2.97 0.63 ;
      RECT 3.87 0.58 4.17 0.69 ;
      RECT 2.67 0.63 3.87 0.69 ;
      RECT 6.02 0.63 9.27 0.73 ;
      RECT 9.27 0.63 9.52 1.58 ;
      RECT 9.52 0.63 9.57 0.99 ;
      RECT 9.57 0.63 9.82 0.94 ;
      RECT 10.82 0.63 14.07 0.73 ;
      RECT 14.07 0.63 14.32 1.58 ;
      RECT 14.32 0.63 14.37 0.99 ;
      RECT 14.37 0.63 14.62 0.94 ;
      RECT 15.62 0.63 18.87 0.73 ;
      RECT 18.87 0.63 19.12 1.58 ;
      RECT 19.12 0.63 19.17 0.99 ;
      RECT 19.17 0.63 19.42 0.94 ;
      RECT 20.42 0.63 23.67 0.73 ;
      RECT 23.67 0.63 23.92 1.58 ;
      RECT 23.92 0.63 23.97 0.99 ;
      RECT 23.97 0.63 24.22 0.94 ;
      RECT 25.22 0.63 28.47 0.73 ;
      RECT 28.47 0.63 28.72 1.58 ;
      RECT 28.72 0.63 28.77 0.99 ;
      RECT 28.77 0.63 29.02 0.94 ;
      RECT 30.02 0.63 33.27 0.73 ;
      RECT 33.27 0.63 33.52 1.58 ;
      RECT 33.52 0.63 33.57 0.99 ;
      RECT 33.57 0.63 33.82 0.94 ;
      RECT 2.07 0.69 3.87 0.83 ;
      RECT 3.87 0.69 4.17 0.88 ;
      RECT 6.02 0.73 8.405 1.16 ;
      RECT 10.82 0.73 13.205 1.16 ;
      RECT 15.62 0.73 18.005 1.16 ;
      RECT 20.42 0.73 22.805 1.16 ;
      RECT 25.22 0.73 27.605 1.16 ;
      RECT 30.02 0.73 32.405 1.16 ;
      RECT 2.07 0.83 3.825 0.88 ;
      RECT 2.07 0.88 2.62 0.99 ;
      RECT 2.12 0.99 2.62 1.055 ;
      RECT 2.12 1.055 2.32 1.37 ;
      RECT 2.335 1.055 2.62 1.37 ;
      RECT 0.57 1.11 0.87 1.41 ;
      RECT 0.87 1.16 1.12 1.41 ;
      RECT 6.02 1.16 8.07 1.32 ;
      RECT 8.07 1.16 8.42 1.41 ;
      RECT 8.42 1.16 8.62 1.58 ;
      RECT 10.82 1.16 12.87 1.32 ;
      RECT 12.87 1.16 13.22 1.41 ;
      RECT 13.22 1.16 13.42 1.58 ;
      RECT 15.62 1.16 17.67 1.32 ;
      RECT 17.67 1.16 18.02 1.41 ;
      RECT 18.02 1.16 18.22 1.58 ;
      RECT 20.42 1.16 22.47 1.32 ;
      RECT 22.47 1.16 22.82 1.41 ;
      RECT 22.82 1.16 23.02 1.58 ;
      RECT 25.22 1.16 27.27 1.32 ;
      RECT 27.27 1.16 27.62 1.41 ;
      RECT 27.62 1.16 27.82 1.58 ;
      RECT 30.02 1.16 32.07 1.32 ;
      RECT 32.07 1.16 32.42 1.41 ;
      RECT 32.42 1.16 32.62 1.58 ;
      RECT 5.97 1.32 8.07 1.36 ;
      RECT 10.77 1.32 12.87 1.36 ;
      RECT 15.57 1.32 17.67 1.36 ;
      RECT 20.37 1.32 22.47 1.36 ;
      RECT 25.17 1.32 27.27 1.36 ;
      RECT 29.97 1.32 32.07 1.36 ;
      RECT 5.97 1.36 6.82 1.62 ;
      RECT 10.77 1.36 11.62 1.62 ;
      RECT 15.57 1.36 16.42 1.62 ;
      RECT 20.37 1.36 21.22 1.62 ;
      RECT 25.17 1.36 26.02 1.62 ;
      RECT 29.97 1.36 30.82 1.62 ;
      RECT 2.12 1.37 2.37 1.57 ;
      RECT 2.37 1.37 2.62 1.53 ;
      RECT 0.92 1.41 1.12 3.05 ;
      RECT 2.37 1.53 2.67 1.83 ;
      RECT 8.42 1.58 9.165 1.78 ;
      RECT 9.165 1.58 9.52 2.04 ;
      RECT 13.22 1.58 13.965 1.78 ;
      RECT 13.965 1.58 14.32 2.04 ;
      RECT 18.02 1.58 18.765 1.78 ;
      RECT 18.765 1.58 19.12 2.04 ;
      RECT 22.82 1.58 23.565 1.78 ;
      RECT 23.565 1.58 23.92 2.04 ;
      RECT 27.62 1.58 28.365 1.78 ;
      RECT 28.365 1.58 28.72 2.04 ;
      RECT 32.42 1.58 33.165 1.78 ;
      RECT 33.165 1.58 33.52 2.04 ;
      RECT 6.02 1.62 6.82 2.2 ;
      RECT 10.82 1.62 11.62 2.2 ;
      RECT 15.62 1.62 16.42 2.2 ;
      RECT 20.42 1.62 21.22 2.2 ;
      RECT 25.22 1.62 26.02 2.2 ;
      RECT 30.02 1.62 30.82 2.2 ;
      RECT 9.52 1.74 9.87 2.04 ;
      RECT 14.32 1.74 14.67 2.04 ;
      RECT 19.12 1.74 19.47 2.04 ;
      RECT 23.92 1.74 24.27 2.04 ;
      RECT 28.72 1.74 29.07 2.04 ;
      RECT 33.52 1.74 33.87 2.04 ;
      RECT 8.42 1.78 8.92 1.99 ;
      RECT 13.22 1.78 13.72 1.99 ;
      RECT 18.02 1.78 18.52 1.99 ;
      RECT 22.82 1.78 23.32 1.99 ;
      RECT 27.62 1.78 28.12 1.99 ;
      RECT 32.42 1.78 32.92 1.99 ;
      RECT 9.165 2.04 9.57 2.42 ;
      RECT 13.965 2.04 14.37 2.42 ;
      RECT 18.765 2.04 19.17 2.42 ;
      RECT 23.565 2.04 23.97 2.42 ;
      RECT 28.365 2.04 28.77 2.42 ;
      RECT 33.165 2.04 33.57 2.42 ;
      RECT 4.47 2.16 4.77 2.46 ;
      RECT 6.02 2.2 6.815 2.4 ;
      RECT 10.82 2.2 11.615 2.4 ;
      RECT 15.62 2.2 16.415 2.4 ;
      RECT 20.42 2.2 21.215 2.4 ;
      RECT 25.22 2.2 26.015 2.4 ;
      RECT 30.02 2.2 30.815 2.4 ;
      RECT 0.57 2.37 0.92 2.67 ;
      RECT 5.97 2.4 6.815 2.7 ;
      RECT 10.77 2.4 11.615 2.7 ;
      RECT 15.57 2.4 16.415 2.7 ;
      RECT 20.37 2.4 21.215 2.7 ;
      RECT 25.17 2.4 26.015 2.7 ;
      RECT 29.97 2.4 30.815 2.7 ;
      RECT 4.77 2.42 5.02 3.25 ;
      RECT 9.02 2.42 9.57 2.7 ;
      RECT 13.82 2.42 14.37 2.7 ;
      RECT 18.62 2.42 19.17 2.7 ;
      RECT 23.42 2.42 23.97 2.7 ;
      RECT 28.22 2.42 28.77 2.7 ;
      RECT 33.02 2.42 33.57 2.7 ;
      RECT 4.52 2.46 4.77 3.25 ;
      RECT 0.62 2.67 0.92 3.05 ;
      RECT 9.02 2.7 9.22 3.25 ;
      RECT 13.82 2.7 14.02 3.25 ;
      RECT 18.62 2.7 18.82 3.25 ;
      RECT 23.42 2.7 23.62 3.25 ;
      RECT 28.22 2.7 28.42 3.25 ;
      RECT 33.02 2.7 33.22 3.25 ;
      RECT 4.47 2.725 4.52 3.25 ;
      RECT 6.87 2.8 7.17 3.05 ;
      RECT 11.67 2.8 11.97 3.05 ;
      RECT 16.47 2.8 16.77 3.05 ;
      RECT 21.27 2.8 21.57 3.05 ;
      RECT 26.07 2.8 26.37 3.05 ;
      RECT 30.87 2.8 31.17 3.05 ;
      RECT 3.62 2.85 4.47 3.25 ;
      RECT 0.62 3.05 3.62 3.25 ;
      RECT 6.87 3.05 9.02 3.1 ;
      RECT 11.67 3.05 13.82 3.1 ;
      RECT 16.47 3.05 18.62 3.1 ;
      RECT 21.27 3.05 23.42 3.1 ;
      RECT 26.07 3.05 28.22 3.1 ;
      RECT 30.87 3.05 33.02 3.1 ;
      RECT 6.92 3.1 9.02 3.25 ;
      RECT 11.72 3.1 13.82 3.25 ;
      RECT 16.52 3.1 18.62 3.25 ;
      RECT 21.32 3.1 23.42 3.25 ;
      RECT 26.12 3.1 28.22 3.25 ;
      RECT 30.92 3.1 33.02 3.25 ;
    LAYER Via2 ;
      RECT 3.925 2.215 4.115 2.405 ;
      RECT 7.225 2.215 7.415 2.405 ;
      RECT 12.025 2.215 12.215 2.405 ;
      RECT 16.825 2.215 17.015 2.405 ;
      RECT 21.625 2.215 21.815 2.405 ;
      RECT 26.425 2.215 26.615 2.405 ;
      RECT 31.225 2.215 31.415 2.405 ;
      RECT 34.825 2.215 35.015 2.405 ;
    LAYER Metal3 ;
      RECT 3.875 2.21 35.065 2.41 ;
  END
END dpe8_1

END LIBRARY

VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_array8
  CLASS BLOCK ;
  FOREIGN sram6t_array8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.040 BY 41.580 ;
  PIN BL0
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.720 0.000 2.920 5.570 ;
    END
  END BL0
  PIN BLB0
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 0.000 4.180 5.570 ;
    END
  END BLB0
  PIN BL1
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.015 0.000 5.215 5.570 ;
    END
  END BL1
  PIN BLB1
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.275 0.000 6.475 5.570 ;
    END
  END BLB1
  PIN BL2
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.310 0.000 7.510 5.570 ;
    END
  END BL2
  PIN BLB2
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 8.570 0.000 8.770 5.570 ;
    END
  END BLB2
  PIN BL3
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.605 0.000 9.805 5.570 ;
    END
  END BL3
  PIN BLB3
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 10.865 0.000 11.065 5.570 ;
    END
  END BLB3
  PIN BL4
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.000 12.100 5.570 ;
    END
  END BL4
  PIN BLB4
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.160 0.000 13.360 5.570 ;
    END
  END BLB4
  PIN BL5
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 14.195 0.000 14.395 5.570 ;
    END
  END BL5
  PIN BLB5
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 15.455 0.000 15.655 5.570 ;
    END
  END BLB5
  PIN BL6
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 16.490 0.000 16.690 5.570 ;
    END
  END BL6
  PIN BLB6
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 17.750 0.000 17.950 5.570 ;
    END
  END BLB6
  PIN BL7
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 18.785 0.000 18.985 5.570 ;
    END
  END BL7
  PIN BLB7
    USE SIGNAL ;
    ANTENNADIFFAREA 1.245000 ;
    PORT
      LAYER Metal2 ;
        RECT 20.045 0.000 20.245 5.570 ;
    END
  END BLB7
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.490 0.210 1.990 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.055 0.000 1.255 1.140 ;
    END
  END VSS
  PIN WL0
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.765 2.300 7.055 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.505 2.300 11.795 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.565 2.300 13.855 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.305 2.300 18.595 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.365 2.300 20.655 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.105 2.300 25.395 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.165 2.300 27.455 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.905 2.300 32.195 ;
    END
  END WL7
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 22.845 38.720 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 22.950 38.720 ;
      LAYER Metal2 ;
        RECT 0.000 5.780 22.540 38.960 ;
        RECT 0.000 2.200 2.510 5.780 ;
        RECT 0.420 1.350 2.510 2.200 ;
        RECT 0.420 0.280 0.845 1.350 ;
        RECT 0.000 0.000 0.845 0.280 ;
        RECT 1.465 0.000 2.510 1.350 ;
        RECT 3.130 0.000 3.770 5.780 ;
        RECT 4.390 0.000 4.805 5.780 ;
        RECT 5.425 0.000 6.065 5.780 ;
        RECT 6.685 0.000 7.100 5.780 ;
        RECT 7.720 0.000 8.360 5.780 ;
        RECT 8.980 0.000 9.395 5.780 ;
        RECT 10.015 0.000 10.655 5.780 ;
        RECT 11.275 0.000 11.690 5.780 ;
        RECT 12.310 0.000 12.950 5.780 ;
        RECT 13.570 0.000 13.985 5.780 ;
        RECT 14.605 0.000 15.245 5.780 ;
        RECT 15.865 0.000 16.280 5.780 ;
        RECT 16.900 0.000 17.540 5.780 ;
        RECT 18.160 0.000 18.575 5.780 ;
        RECT 19.195 0.000 19.835 5.780 ;
        RECT 20.455 0.000 22.540 5.780 ;
      LAYER Metal3 ;
        RECT 0.000 32.405 22.950 34.255 ;
        RECT 2.510 31.695 22.950 32.405 ;
        RECT 0.000 27.665 22.950 31.695 ;
        RECT 2.510 26.955 22.950 27.665 ;
        RECT 0.000 25.605 22.950 26.955 ;
        RECT 2.510 24.895 22.950 25.605 ;
        RECT 0.000 20.865 22.950 24.895 ;
        RECT 2.510 20.155 22.950 20.865 ;
        RECT 0.000 18.805 22.950 20.155 ;
        RECT 2.510 18.095 22.950 18.805 ;
        RECT 0.000 14.065 22.950 18.095 ;
        RECT 2.510 13.355 22.950 14.065 ;
        RECT 0.000 12.005 22.950 13.355 ;
        RECT 2.510 11.295 22.950 12.005 ;
        RECT 0.000 7.265 22.950 11.295 ;
        RECT 2.510 6.555 22.950 7.265 ;
        RECT 0.000 4.705 22.950 6.555 ;
  END
END sram6t_array8
END LIBRARY


VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_array16
  CLASS BLOCK ;
  FOREIGN sram6t_array16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 41.760 BY 75.600 ;
  PIN BL0
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.720 0.000 2.920 5.570 ;
    END
  END BL0
  PIN BLB0
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 0.000 4.180 5.570 ;
    END
  END BLB0
  PIN BL1
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.015 0.000 5.215 5.570 ;
    END
  END BL1
  PIN BLB1
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.275 0.000 6.475 5.570 ;
    END
  END BLB1
  PIN BL2
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.310 0.000 7.510 5.570 ;
    END
  END BL2
  PIN BLB2
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 8.570 0.000 8.770 5.570 ;
    END
  END BLB2
  PIN BL3
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.605 0.000 9.805 5.570 ;
    END
  END BL3
  PIN BLB3
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 10.865 0.000 11.065 5.570 ;
    END
  END BLB3
  PIN BL4
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.000 12.100 5.570 ;
    END
  END BL4
  PIN BLB4
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.160 0.000 13.360 5.570 ;
    END
  END BLB4
  PIN BL5
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 14.195 0.000 14.395 5.570 ;
    END
  END BL5
  PIN BLB5
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 15.455 0.000 15.655 5.570 ;
    END
  END BLB5
  PIN BL6
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 16.490 0.000 16.690 5.570 ;
    END
  END BL6
  PIN BLB6
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 17.750 0.000 17.950 5.570 ;
    END
  END BLB6
  PIN BL7
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 18.785 0.000 18.985 5.570 ;
    END
  END BL7
  PIN BLB7
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 20.045 0.000 20.245 5.570 ;
    END
  END BLB7
  PIN BL8
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.080 0.000 21.280 5.570 ;
    END
  END BL8
  PIN BLB8
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 22.340 0.000 22.540 5.570 ;
    END
  END BLB8
  PIN BL9
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 23.375 0.000 23.575 5.570 ;
    END
  END BL9
  PIN BLB9
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 24.635 0.000 24.835 5.570 ;
    END
  END BLB9
  PIN BL10
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 25.670 0.000 25.870 5.570 ;
    END
  END BL10
  PIN BLB10
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 26.930 0.000 27.130 5.570 ;
    END
  END BLB10
  PIN BL11
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 27.965 0.000 28.165 5.570 ;
    END
  END BL11
  PIN BLB11
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 29.225 0.000 29.425 5.570 ;
    END
  END BLB11
  PIN BL12
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 30.260 0.000 30.460 5.570 ;
    END
  END BL12
  PIN BLB12
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 31.520 0.000 31.720 5.570 ;
    END
  END BLB12
  PIN BL13
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 32.555 0.000 32.755 5.570 ;
    END
  END BL13
  PIN BLB13
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 33.815 0.000 34.015 5.570 ;
    END
  END BLB13
  PIN BL14
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 34.850 0.000 35.050 5.570 ;
    END
  END BL14
  PIN BLB14
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 36.110 0.000 36.310 5.570 ;
    END
  END BLB14
  PIN BL15
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 37.145 0.000 37.345 5.570 ;
    END
  END BL15
  PIN BLB15
    USE SIGNAL ;
    ANTENNADIFFAREA 2.490000 ;
    PORT
      LAYER Metal2 ;
        RECT 38.405 0.000 38.605 5.570 ;
    END
  END BLB15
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
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.765 2.300 7.055 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.505 2.300 11.795 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.565 2.300 13.855 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.305 2.300 18.595 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.365 2.300 20.655 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.105 2.300 25.395 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.165 2.300 27.455 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.905 2.300 32.195 ;
    END
  END WL7
  PIN WL8
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.245 2.300 43.535 ;
    END
  END WL8
  PIN WL9
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.985 2.300 48.275 ;
    END
  END WL9
  PIN WL10
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.045 2.300 50.335 ;
    END
  END WL10
  PIN WL11
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.785 2.300 55.075 ;
    END
  END WL11
  PIN WL12
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.845 2.300 57.135 ;
    END
  END WL12
  PIN WL13
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 61.585 2.300 61.875 ;
    END
  END WL13
  PIN WL14
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.645 2.300 63.935 ;
    END
  END WL14
  PIN WL15
    USE SIGNAL ;
    ANTENNAGATEAREA 0.624000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 68.385 2.300 68.675 ;
    END
  END WL15
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 41.205 75.200 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 41.310 75.200 ;
      LAYER Metal2 ;
        RECT 0.000 5.780 40.900 75.440 ;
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
        RECT 20.455 0.000 20.870 5.780 ;
        RECT 21.490 0.000 22.130 5.780 ;
        RECT 22.750 0.000 23.165 5.780 ;
        RECT 23.785 0.000 24.425 5.780 ;
        RECT 25.045 0.000 25.460 5.780 ;
        RECT 26.080 0.000 26.720 5.780 ;
        RECT 27.340 0.000 27.755 5.780 ;
        RECT 28.375 0.000 29.015 5.780 ;
        RECT 29.635 0.000 30.050 5.780 ;
        RECT 30.670 0.000 31.310 5.780 ;
        RECT 31.930 0.000 32.345 5.780 ;
        RECT 32.965 0.000 33.605 5.780 ;
        RECT 34.225 0.000 34.640 5.780 ;
        RECT 35.260 0.000 35.900 5.780 ;
        RECT 36.520 0.000 36.935 5.780 ;
        RECT 37.555 0.000 38.195 5.780 ;
        RECT 38.815 0.000 40.900 5.780 ;
      LAYER Metal3 ;
        RECT 0.000 68.885 41.310 70.735 ;
        RECT 2.510 68.175 41.310 68.885 ;
        RECT 0.000 64.145 41.310 68.175 ;
        RECT 2.510 63.435 41.310 64.145 ;
        RECT 0.000 62.085 41.310 63.435 ;
        RECT 2.510 61.375 41.310 62.085 ;
        RECT 0.000 57.345 41.310 61.375 ;
        RECT 2.510 56.635 41.310 57.345 ;
        RECT 0.000 55.285 41.310 56.635 ;
        RECT 2.510 54.575 41.310 55.285 ;
        RECT 0.000 50.545 41.310 54.575 ;
        RECT 2.510 49.835 41.310 50.545 ;
        RECT 0.000 48.485 41.310 49.835 ;
        RECT 2.510 47.775 41.310 48.485 ;
        RECT 0.000 43.745 41.310 47.775 ;
        RECT 2.510 43.035 41.310 43.745 ;
        RECT 0.000 32.405 41.310 43.035 ;
        RECT 2.510 31.695 41.310 32.405 ;
        RECT 0.000 27.665 41.310 31.695 ;
        RECT 2.510 26.955 41.310 27.665 ;
        RECT 0.000 25.605 41.310 26.955 ;
        RECT 2.510 24.895 41.310 25.605 ;
        RECT 0.000 20.865 41.310 24.895 ;
        RECT 2.510 20.155 41.310 20.865 ;
        RECT 0.000 18.805 41.310 20.155 ;
        RECT 2.510 18.095 41.310 18.805 ;
        RECT 0.000 14.065 41.310 18.095 ;
        RECT 2.510 13.355 41.310 14.065 ;
        RECT 0.000 12.005 41.310 13.355 ;
        RECT 2.510 11.295 41.310 12.005 ;
        RECT 0.000 7.265 41.310 11.295 ;
        RECT 2.510 6.555 41.310 7.265 ;
        RECT 0.000 4.705 41.310 6.555 ;
  END
END sram6t_array16
END LIBRARY


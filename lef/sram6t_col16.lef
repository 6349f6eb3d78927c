VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_col16
  CLASS BLOCK ;
  FOREIGN sram6t_col16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 64.260 ;
  PIN BL0
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 2.660 0.000 2.860 4.055 ;
    END
  END BL0
  PIN BLB0
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 3.920 0.000 4.120 4.055 ;
    END
  END BLB0
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 0.210 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 4.480 0.000 4.690 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.000 60.360 0.210 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 4.480 60.360 4.690 60.650 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.050 0.000 1.250 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 3.290 0.000 3.490 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.530 0.000 5.730 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 1.050 59.510 1.250 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 3.290 59.510 3.490 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.530 59.510 5.730 60.650 ;
    END
  END VSS
  PIN WL0
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.215 2.245 5.505 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.715 2.245 10.005 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.705 2.245 11.995 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.205 2.245 16.495 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.195 2.245 18.485 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.695 2.245 22.985 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.685 2.245 24.975 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.185 2.245 29.475 ;
    END
  END WL7
  PIN WL8
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.175 2.245 31.465 ;
    END
  END WL8
  PIN WL9
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.675 2.245 35.965 ;
    END
  END WL9
  PIN WL10
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.665 2.245 37.955 ;
    END
  END WL10
  PIN WL11
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.165 2.245 42.455 ;
    END
  END WL11
  PIN WL12
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.155 2.245 44.445 ;
    END
  END WL12
  PIN WL13
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.655 2.245 48.945 ;
    END
  END WL13
  PIN WL14
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.645 2.245 50.935 ;
    END
  END WL14
  PIN WL15
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.145 2.245 55.435 ;
    END
  END WL15
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 6.720 60.410 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 6.720 60.410 ;
      LAYER Metal2 ;
        RECT 0.420 60.150 0.840 60.650 ;
        RECT 0.000 59.300 0.840 60.150 ;
        RECT 1.460 59.300 3.080 60.650 ;
        RECT 3.700 60.150 4.270 60.650 ;
        RECT 4.900 60.150 5.320 60.650 ;
        RECT 3.700 59.300 5.320 60.150 ;
        RECT 5.940 59.300 6.360 60.650 ;
        RECT 0.000 4.265 6.360 59.300 ;
        RECT 0.000 1.350 2.450 4.265 ;
        RECT 0.000 0.500 0.840 1.350 ;
        RECT 0.420 0.000 0.840 0.500 ;
        RECT 1.460 0.000 2.450 1.350 ;
        RECT 3.070 1.350 3.710 4.265 ;
        RECT 3.070 0.000 3.080 1.350 ;
        RECT 3.700 0.000 3.710 1.350 ;
        RECT 4.330 1.350 6.360 4.265 ;
        RECT 4.330 0.500 5.320 1.350 ;
        RECT 4.900 0.000 5.320 0.500 ;
        RECT 5.940 0.000 6.360 1.350 ;
      LAYER Metal3 ;
        RECT 2.455 54.935 6.720 55.435 ;
        RECT 2.245 51.145 6.720 54.935 ;
        RECT 2.455 50.435 6.720 51.145 ;
        RECT 2.245 49.155 6.720 50.435 ;
        RECT 2.455 48.445 6.720 49.155 ;
        RECT 2.245 44.655 6.720 48.445 ;
        RECT 2.455 43.945 6.720 44.655 ;
        RECT 2.245 42.665 6.720 43.945 ;
        RECT 2.455 41.955 6.720 42.665 ;
        RECT 2.245 38.165 6.720 41.955 ;
        RECT 2.455 37.455 6.720 38.165 ;
        RECT 2.245 36.175 6.720 37.455 ;
        RECT 2.455 35.465 6.720 36.175 ;
        RECT 2.245 31.675 6.720 35.465 ;
        RECT 2.455 30.965 6.720 31.675 ;
        RECT 2.245 29.685 6.720 30.965 ;
        RECT 2.455 28.975 6.720 29.685 ;
        RECT 2.245 25.185 6.720 28.975 ;
        RECT 2.455 24.475 6.720 25.185 ;
        RECT 2.245 23.195 6.720 24.475 ;
        RECT 2.455 22.485 6.720 23.195 ;
        RECT 2.245 18.695 6.720 22.485 ;
        RECT 2.455 17.985 6.720 18.695 ;
        RECT 2.245 16.705 6.720 17.985 ;
        RECT 2.455 15.995 6.720 16.705 ;
        RECT 2.245 12.205 6.720 15.995 ;
        RECT 2.455 11.495 6.720 12.205 ;
        RECT 2.245 10.215 6.720 11.495 ;
        RECT 2.455 9.505 6.720 10.215 ;
        RECT 2.245 5.715 6.720 9.505 ;
        RECT 2.455 5.215 6.720 5.715 ;
  END
END sram6t_col16
END LIBRARY


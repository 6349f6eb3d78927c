VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_col16
  CLASS BLOCK ;
  FOREIGN sram6t_col16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 75.600 ;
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
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.765 2.300 7.055 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.505 2.300 11.795 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.565 2.300 13.855 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.305 2.300 18.595 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.365 2.300 20.655 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.105 2.300 25.395 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.165 2.300 27.455 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.905 2.300 32.195 ;
    END
  END WL7
  PIN WL8
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.245 2.300 43.535 ;
    END
  END WL8
  PIN WL9
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.985 2.300 48.275 ;
    END
  END WL9
  PIN WL10
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.045 2.300 50.335 ;
    END
  END WL10
  PIN WL11
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.785 2.300 55.075 ;
    END
  END WL11
  PIN WL12
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.845 2.300 57.135 ;
    END
  END WL12
  PIN WL13
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 61.585 2.300 61.875 ;
    END
  END WL13
  PIN WL14
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.645 2.300 63.935 ;
    END
  END WL14
  PIN WL15
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 68.385 2.300 68.675 ;
    END
  END WL15
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 6.780 75.200 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 6.885 75.200 ;
      LAYER Metal2 ;
        RECT 0.000 5.780 6.475 75.440 ;
        RECT 0.000 2.200 2.510 5.780 ;
        RECT 0.420 1.350 2.510 2.200 ;
        RECT 0.420 0.280 0.845 1.350 ;
        RECT 0.000 0.000 0.845 0.280 ;
        RECT 1.465 0.000 2.510 1.350 ;
        RECT 3.130 0.000 3.770 5.780 ;
        RECT 4.390 0.000 6.475 5.780 ;
      LAYER Metal3 ;
        RECT 0.000 68.885 6.885 70.735 ;
        RECT 2.510 68.175 6.885 68.885 ;
        RECT 0.000 64.145 6.885 68.175 ;
        RECT 2.510 63.435 6.885 64.145 ;
        RECT 0.000 62.085 6.885 63.435 ;
        RECT 2.510 61.375 6.885 62.085 ;
        RECT 0.000 57.345 6.885 61.375 ;
        RECT 2.510 56.635 6.885 57.345 ;
        RECT 0.000 55.285 6.885 56.635 ;
        RECT 2.510 54.575 6.885 55.285 ;
        RECT 0.000 50.545 6.885 54.575 ;
        RECT 2.510 49.835 6.885 50.545 ;
        RECT 0.000 48.485 6.885 49.835 ;
        RECT 2.510 47.775 6.885 48.485 ;
        RECT 0.000 43.745 6.885 47.775 ;
        RECT 2.510 43.035 6.885 43.745 ;
        RECT 0.000 32.405 6.885 43.035 ;
        RECT 2.510 31.695 6.885 32.405 ;
        RECT 0.000 27.665 6.885 31.695 ;
        RECT 2.510 26.955 6.885 27.665 ;
        RECT 0.000 25.605 6.885 26.955 ;
        RECT 2.510 24.895 6.885 25.605 ;
        RECT 0.000 20.865 6.885 24.895 ;
        RECT 2.510 20.155 6.885 20.865 ;
        RECT 0.000 18.805 6.885 20.155 ;
        RECT 2.510 18.095 6.885 18.805 ;
        RECT 0.000 14.065 6.885 18.095 ;
        RECT 2.510 13.355 6.885 14.065 ;
        RECT 0.000 12.005 6.885 13.355 ;
        RECT 2.510 11.295 6.885 12.005 ;
        RECT 0.000 7.265 6.885 11.295 ;
        RECT 2.510 6.555 6.885 7.265 ;
        RECT 0.000 4.705 6.885 6.555 ;
  END
END sram6t_col16
END LIBRARY


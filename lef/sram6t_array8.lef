VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_array8
  CLASS BLOCK ;
  FOREIGN sram6t_array8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.560 BY 37.800 ;
  PIN BL0
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 2.660 0.000 2.860 4.055 ;
    END
  END BL0
  PIN BLB0
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 3.920 0.000 4.120 4.055 ;
    END
  END BLB0
  PIN BL1
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 4.900 0.000 5.100 4.055 ;
    END
  END BL1
  PIN BLB1
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 6.160 0.000 6.360 4.055 ;
    END
  END BLB1
  PIN BL2
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 7.140 0.000 7.340 4.055 ;
    END
  END BL2
  PIN BLB2
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 8.400 0.000 8.600 4.055 ;
    END
  END BLB2
  PIN BL3
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 9.380 0.000 9.580 4.055 ;
    END
  END BL3
  PIN BLB3
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 10.640 0.000 10.840 4.055 ;
    END
  END BLB3
  PIN BL4
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 11.620 0.000 11.820 4.055 ;
    END
  END BL4
  PIN BLB4
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 12.880 0.000 13.080 4.055 ;
    END
  END BLB4
  PIN BL5
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 13.860 0.000 14.060 4.055 ;
    END
  END BL5
  PIN BLB5
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 15.120 0.000 15.320 4.055 ;
    END
  END BLB5
  PIN BL6
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 16.100 0.000 16.300 4.055 ;
    END
  END BL6
  PIN BLB6
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 17.360 0.000 17.560 4.055 ;
    END
  END BLB6
  PIN BL7
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 18.340 0.000 18.540 4.055 ;
    END
  END BL7
  PIN BLB7
    USE SIGNAL ;
    ANTENNADIFFAREA 1.192500 ;
    PORT
      LAYER Metal2 ;
        RECT 19.600 0.000 19.800 4.055 ;
    END
  END BLB7
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 0.210 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 20.160 0.000 20.370 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.000 34.400 0.210 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 20.160 34.400 20.370 34.690 ;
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
        RECT 7.770 0.000 7.970 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 10.010 0.000 10.210 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 12.250 0.000 12.450 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 14.490 0.000 14.690 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 16.730 0.000 16.930 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 18.970 0.000 19.170 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 21.210 0.000 21.410 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 1.050 33.550 1.250 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 3.290 33.550 3.490 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.530 33.550 5.730 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 7.770 33.550 7.970 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 10.010 33.550 10.210 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 12.250 33.550 12.450 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 14.490 33.550 14.690 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 16.730 33.550 16.930 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 18.970 33.550 19.170 34.690 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 21.210 33.550 21.410 34.690 ;
    END
  END VSS
  PIN WL0
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.215 2.245 5.505 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.715 2.245 10.005 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.705 2.245 11.995 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.205 2.245 16.495 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.195 2.245 18.485 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.695 2.245 22.985 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.685 2.245 24.975 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.185 2.245 29.475 ;
    END
  END WL7
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 22.400 34.450 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 22.400 34.450 ;
      LAYER Metal2 ;
        RECT 0.420 34.190 0.840 34.690 ;
        RECT 0.000 33.340 0.840 34.190 ;
        RECT 1.460 33.340 3.080 34.690 ;
        RECT 3.700 33.340 5.320 34.690 ;
        RECT 5.940 33.340 7.560 34.690 ;
        RECT 8.180 33.340 9.800 34.690 ;
        RECT 10.420 33.340 12.040 34.690 ;
        RECT 12.660 33.340 14.280 34.690 ;
        RECT 14.900 33.340 16.520 34.690 ;
        RECT 17.140 33.340 18.760 34.690 ;
        RECT 19.380 34.190 19.950 34.690 ;
        RECT 20.580 34.190 21.000 34.690 ;
        RECT 19.380 33.340 21.000 34.190 ;
        RECT 21.620 33.340 22.040 34.690 ;
        RECT 0.000 4.265 22.040 33.340 ;
        RECT 0.000 1.350 2.450 4.265 ;
        RECT 0.000 0.500 0.840 1.350 ;
        RECT 0.420 0.000 0.840 0.500 ;
        RECT 1.460 0.000 2.450 1.350 ;
        RECT 3.070 1.350 3.710 4.265 ;
        RECT 3.070 0.000 3.080 1.350 ;
        RECT 3.700 0.000 3.710 1.350 ;
        RECT 4.330 0.000 4.690 4.265 ;
        RECT 5.310 1.350 5.950 4.265 ;
        RECT 5.310 0.000 5.320 1.350 ;
        RECT 5.940 0.000 5.950 1.350 ;
        RECT 6.570 0.000 6.930 4.265 ;
        RECT 7.550 1.350 8.190 4.265 ;
        RECT 7.550 0.000 7.560 1.350 ;
        RECT 8.180 0.000 8.190 1.350 ;
        RECT 8.810 0.000 9.170 4.265 ;
        RECT 9.790 1.350 10.430 4.265 ;
        RECT 9.790 0.000 9.800 1.350 ;
        RECT 10.420 0.000 10.430 1.350 ;
        RECT 11.050 0.000 11.410 4.265 ;
        RECT 12.030 1.350 12.670 4.265 ;
        RECT 12.030 0.000 12.040 1.350 ;
        RECT 12.660 0.000 12.670 1.350 ;
        RECT 13.290 0.000 13.650 4.265 ;
        RECT 14.270 1.350 14.910 4.265 ;
        RECT 14.270 0.000 14.280 1.350 ;
        RECT 14.900 0.000 14.910 1.350 ;
        RECT 15.530 0.000 15.890 4.265 ;
        RECT 16.510 1.350 17.150 4.265 ;
        RECT 16.510 0.000 16.520 1.350 ;
        RECT 17.140 0.000 17.150 1.350 ;
        RECT 17.770 0.000 18.130 4.265 ;
        RECT 18.750 1.350 19.390 4.265 ;
        RECT 18.750 0.000 18.760 1.350 ;
        RECT 19.380 0.000 19.390 1.350 ;
        RECT 20.010 1.350 22.040 4.265 ;
        RECT 20.010 0.500 21.000 1.350 ;
        RECT 20.580 0.000 21.000 0.500 ;
        RECT 21.620 0.000 22.040 1.350 ;
      LAYER Metal3 ;
        RECT 2.455 28.975 22.400 29.475 ;
        RECT 2.245 25.185 22.400 28.975 ;
        RECT 2.455 24.475 22.400 25.185 ;
        RECT 2.245 23.195 22.400 24.475 ;
        RECT 2.455 22.485 22.400 23.195 ;
        RECT 2.245 18.695 22.400 22.485 ;
        RECT 2.455 17.985 22.400 18.695 ;
        RECT 2.245 16.705 22.400 17.985 ;
        RECT 2.455 15.995 22.400 16.705 ;
        RECT 2.245 12.205 22.400 15.995 ;
        RECT 2.455 11.495 22.400 12.205 ;
        RECT 2.245 10.215 22.400 11.495 ;
        RECT 2.455 9.505 22.400 10.215 ;
        RECT 2.245 5.715 22.400 9.505 ;
        RECT 2.455 5.215 22.400 5.715 ;
  END
END sram6t_array8
END LIBRARY


VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sram6t_array16
  CLASS BLOCK ;
  FOREIGN sram6t_array16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.320 BY 64.260 ;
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
  PIN BL1
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 4.900 0.000 5.100 4.055 ;
    END
  END BL1
  PIN BLB1
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 6.160 0.000 6.360 4.055 ;
    END
  END BLB1
  PIN BL2
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 7.140 0.000 7.340 4.055 ;
    END
  END BL2
  PIN BLB2
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 8.400 0.000 8.600 4.055 ;
    END
  END BLB2
  PIN BL3
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 9.380 0.000 9.580 4.055 ;
    END
  END BL3
  PIN BLB3
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 10.640 0.000 10.840 4.055 ;
    END
  END BLB3
  PIN BL4
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 11.620 0.000 11.820 4.055 ;
    END
  END BL4
  PIN BLB4
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 12.880 0.000 13.080 4.055 ;
    END
  END BLB4
  PIN BL5
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 13.860 0.000 14.060 4.055 ;
    END
  END BL5
  PIN BLB5
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 15.120 0.000 15.320 4.055 ;
    END
  END BLB5
  PIN BL6
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 16.100 0.000 16.300 4.055 ;
    END
  END BL6
  PIN BLB6
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 17.360 0.000 17.560 4.055 ;
    END
  END BLB6
  PIN BL7
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 18.340 0.000 18.540 4.055 ;
    END
  END BL7
  PIN BLB7
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 19.600 0.000 19.800 4.055 ;
    END
  END BLB7
  PIN BL8
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 20.580 0.000 20.780 4.055 ;
    END
  END BL8
  PIN BLB8
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 21.840 0.000 22.040 4.055 ;
    END
  END BLB8
  PIN BL9
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 22.820 0.000 23.020 4.055 ;
    END
  END BL9
  PIN BLB9
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 24.080 0.000 24.280 4.055 ;
    END
  END BLB9
  PIN BL10
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 25.060 0.000 25.260 4.055 ;
    END
  END BL10
  PIN BLB10
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 26.320 0.000 26.520 4.055 ;
    END
  END BLB10
  PIN BL11
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 27.300 0.000 27.500 4.055 ;
    END
  END BL11
  PIN BLB11
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 28.560 0.000 28.760 4.055 ;
    END
  END BLB11
  PIN BL12
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 29.540 0.000 29.740 4.055 ;
    END
  END BL12
  PIN BLB12
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 30.800 0.000 31.000 4.055 ;
    END
  END BLB12
  PIN BL13
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 31.780 0.000 31.980 4.055 ;
    END
  END BL13
  PIN BLB13
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 33.040 0.000 33.240 4.055 ;
    END
  END BLB13
  PIN BL14
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 34.020 0.000 34.220 4.055 ;
    END
  END BL14
  PIN BLB14
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 35.280 0.000 35.480 4.055 ;
    END
  END BLB14
  PIN BL15
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 36.260 0.000 36.460 4.055 ;
    END
  END BL15
  PIN BLB15
    USE SIGNAL ;
    ANTENNADIFFAREA 2.146500 ;
    PORT
      LAYER Metal2 ;
        RECT 37.520 0.000 37.720 4.055 ;
    END
  END BLB15
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 0.210 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 38.080 0.000 38.290 0.290 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.000 60.360 0.210 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 38.080 60.360 38.290 60.650 ;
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
        RECT 23.450 0.000 23.650 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 25.690 0.000 25.890 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 27.930 0.000 28.130 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 30.170 0.000 30.370 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 32.410 0.000 32.610 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 34.650 0.000 34.850 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 36.890 0.000 37.090 1.140 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.130 0.000 39.330 1.140 ;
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
    PORT
      LAYER Metal2 ;
        RECT 7.770 59.510 7.970 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 10.010 59.510 10.210 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 12.250 59.510 12.450 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 14.490 59.510 14.690 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 16.730 59.510 16.930 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 18.970 59.510 19.170 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 21.210 59.510 21.410 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 23.450 59.510 23.650 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 25.690 59.510 25.890 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 27.930 59.510 28.130 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 30.170 59.510 30.370 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 32.410 59.510 32.610 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 34.650 59.510 34.850 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 36.890 59.510 37.090 60.650 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.130 59.510 39.330 60.650 ;
    END
  END VSS
  PIN WL0
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.215 2.245 5.505 ;
    END
  END WL0
  PIN WL1
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.715 2.245 10.005 ;
    END
  END WL1
  PIN WL2
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.705 2.245 11.995 ;
    END
  END WL2
  PIN WL3
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.205 2.245 16.495 ;
    END
  END WL3
  PIN WL4
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.195 2.245 18.485 ;
    END
  END WL4
  PIN WL5
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.695 2.245 22.985 ;
    END
  END WL5
  PIN WL6
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.685 2.245 24.975 ;
    END
  END WL6
  PIN WL7
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.185 2.245 29.475 ;
    END
  END WL7
  PIN WL8
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.175 2.245 31.465 ;
    END
  END WL8
  PIN WL9
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.675 2.245 35.965 ;
    END
  END WL9
  PIN WL10
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.665 2.245 37.955 ;
    END
  END WL10
  PIN WL11
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.165 2.245 42.455 ;
    END
  END WL11
  PIN WL12
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.155 2.245 44.445 ;
    END
  END WL12
  PIN WL13
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.655 2.245 48.945 ;
    END
  END WL13
  PIN WL14
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.645 2.245 50.935 ;
    END
  END WL14
  PIN WL15
    USE SIGNAL ;
    ANTENNAGATEAREA 0.702000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.145 2.245 55.435 ;
    END
  END WL15
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.240 40.320 60.410 ;
      LAYER Metal1 ;
        RECT 0.000 0.240 40.320 60.410 ;
      LAYER Metal2 ;
        RECT 0.420 60.150 0.840 60.650 ;
        RECT 0.000 59.300 0.840 60.150 ;
        RECT 1.460 59.300 3.080 60.650 ;
        RECT 3.700 59.300 5.320 60.650 ;
        RECT 5.940 59.300 7.560 60.650 ;
        RECT 8.180 59.300 9.800 60.650 ;
        RECT 10.420 59.300 12.040 60.650 ;
        RECT 12.660 59.300 14.280 60.650 ;
        RECT 14.900 59.300 16.520 60.650 ;
        RECT 17.140 59.300 18.760 60.650 ;
        RECT 19.380 59.300 21.000 60.650 ;
        RECT 21.620 59.300 23.240 60.650 ;
        RECT 23.860 59.300 25.480 60.650 ;
        RECT 26.100 59.300 27.720 60.650 ;
        RECT 28.340 59.300 29.960 60.650 ;
        RECT 30.580 59.300 32.200 60.650 ;
        RECT 32.820 59.300 34.440 60.650 ;
        RECT 35.060 59.300 36.680 60.650 ;
        RECT 37.300 60.150 37.870 60.650 ;
        RECT 38.500 60.150 38.920 60.650 ;
        RECT 37.300 59.300 38.920 60.150 ;
        RECT 39.540 59.300 39.960 60.650 ;
        RECT 0.000 4.265 39.960 59.300 ;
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
        RECT 20.010 0.000 20.370 4.265 ;
        RECT 20.990 1.350 21.630 4.265 ;
        RECT 20.990 0.000 21.000 1.350 ;
        RECT 21.620 0.000 21.630 1.350 ;
        RECT 22.250 0.000 22.610 4.265 ;
        RECT 23.230 1.350 23.870 4.265 ;
        RECT 23.230 0.000 23.240 1.350 ;
        RECT 23.860 0.000 23.870 1.350 ;
        RECT 24.490 0.000 24.850 4.265 ;
        RECT 25.470 1.350 26.110 4.265 ;
        RECT 25.470 0.000 25.480 1.350 ;
        RECT 26.100 0.000 26.110 1.350 ;
        RECT 26.730 0.000 27.090 4.265 ;
        RECT 27.710 1.350 28.350 4.265 ;
        RECT 27.710 0.000 27.720 1.350 ;
        RECT 28.340 0.000 28.350 1.350 ;
        RECT 28.970 0.000 29.330 4.265 ;
        RECT 29.950 1.350 30.590 4.265 ;
        RECT 29.950 0.000 29.960 1.350 ;
        RECT 30.580 0.000 30.590 1.350 ;
        RECT 31.210 0.000 31.570 4.265 ;
        RECT 32.190 1.350 32.830 4.265 ;
        RECT 32.190 0.000 32.200 1.350 ;
        RECT 32.820 0.000 32.830 1.350 ;
        RECT 33.450 0.000 33.810 4.265 ;
        RECT 34.430 1.350 35.070 4.265 ;
        RECT 34.430 0.000 34.440 1.350 ;
        RECT 35.060 0.000 35.070 1.350 ;
        RECT 35.690 0.000 36.050 4.265 ;
        RECT 36.670 1.350 37.310 4.265 ;
        RECT 36.670 0.000 36.680 1.350 ;
        RECT 37.300 0.000 37.310 1.350 ;
        RECT 37.930 1.350 39.960 4.265 ;
        RECT 37.930 0.500 38.920 1.350 ;
        RECT 38.500 0.000 38.920 0.500 ;
        RECT 39.540 0.000 39.960 1.350 ;
      LAYER Metal3 ;
        RECT 2.455 54.935 40.320 55.435 ;
        RECT 2.245 51.145 40.320 54.935 ;
        RECT 2.455 50.435 40.320 51.145 ;
        RECT 2.245 49.155 40.320 50.435 ;
        RECT 2.455 48.445 40.320 49.155 ;
        RECT 2.245 44.655 40.320 48.445 ;
        RECT 2.455 43.945 40.320 44.655 ;
        RECT 2.245 42.665 40.320 43.945 ;
        RECT 2.455 41.955 40.320 42.665 ;
        RECT 2.245 38.165 40.320 41.955 ;
        RECT 2.455 37.455 40.320 38.165 ;
        RECT 2.245 36.175 40.320 37.455 ;
        RECT 2.455 35.465 40.320 36.175 ;
        RECT 2.245 31.675 40.320 35.465 ;
        RECT 2.455 30.965 40.320 31.675 ;
        RECT 2.245 29.685 40.320 30.965 ;
        RECT 2.455 28.975 40.320 29.685 ;
        RECT 2.245 25.185 40.320 28.975 ;
        RECT 2.455 24.475 40.320 25.185 ;
        RECT 2.245 23.195 40.320 24.475 ;
        RECT 2.455 22.485 40.320 23.195 ;
        RECT 2.245 18.695 40.320 22.485 ;
        RECT 2.455 17.985 40.320 18.695 ;
        RECT 2.245 16.705 40.320 17.985 ;
        RECT 2.455 15.995 40.320 16.705 ;
        RECT 2.245 12.205 40.320 15.995 ;
        RECT 2.455 11.495 40.320 12.205 ;
        RECT 2.245 10.215 40.320 11.495 ;
        RECT 2.455 9.505 40.320 10.215 ;
        RECT 2.245 5.715 40.320 9.505 ;
        RECT 2.455 5.215 40.320 5.715 ;
  END
END sram6t_array16
END LIBRARY


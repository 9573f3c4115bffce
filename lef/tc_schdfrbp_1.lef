# Written by thresh.views.lef from tc_schdfrbp_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tc_schdfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tc_schdfrbp_1 0 0 ;
  SIZE 14.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE tc_DoubleSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8556 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.540 0.550 14.700 0.910 ;
        RECT 14.540 0.910 14.730 1.150 ;
        RECT 14.570 1.150 14.730 1.780 ;
        RECT 13.740 1.780 14.790 2.070 ;
        RECT 14.470 2.070 14.630 2.270 ;
        RECT 14.470 2.270 14.700 2.540 ;
        RECT 14.540 2.540 14.700 3.210 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.380 0.550 12.540 0.910 ;
        RECT 12.380 0.910 12.580 1.150 ;
        RECT 12.420 1.150 12.580 1.780 ;
        RECT 11.490 1.780 12.580 2.040 ;
        RECT 11.490 2.040 12.540 2.070 ;
        RECT 12.320 2.070 12.480 2.270 ;
        RECT 12.320 2.270 12.540 2.540 ;
        RECT 12.380 2.540 12.540 3.210 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1690 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.850 0.555 4.900 0.845 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.450 4.255 3.500 4.545 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.700 5.600 2.000 5.670 ;
        RECT 3.450 5.600 3.750 5.670 ;
        RECT 1.700 5.670 2.640 5.750 ;
        RECT 3.210 5.670 3.750 5.750 ;
        RECT 1.700 5.750 3.750 5.830 ;
        RECT 1.700 5.830 2.000 5.900 ;
        RECT 2.400 5.830 3.750 5.900 ;
        RECT 2.400 5.900 3.450 6.040 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 0.700 3.650 3.560 ;
        RECT 12.890 2.270 13.050 3.560 ;
        RECT 13.910 2.270 14.070 3.560 ;
        RECT 2.470 2.375 2.630 3.560 ;
        RECT 7.220 2.610 7.380 3.560 ;
        RECT 9.120 2.610 9.280 3.560 ;
        RECT 0.000 3.560 14.880 4.000 ;
        RECT 0.940 4.000 1.100 4.600 ;
        RECT 1.960 4.000 2.120 4.600 ;
        RECT 3.900 4.000 4.060 4.600 ;
        RECT 7.090 4.000 7.250 4.600 ;
        RECT 11.290 4.000 11.450 4.600 ;
        RECT 12.345 4.000 12.505 4.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.880 0.220 ;
        RECT 0.090 0.220 0.250 2.030 ;
        RECT 1.960 0.220 2.120 0.880 ;
        RECT 7.220 0.220 7.380 0.870 ;
        RECT 9.120 0.220 9.280 0.870 ;
        RECT 12.890 0.220 13.050 1.150 ;
        RECT 13.910 0.220 14.070 1.100 ;
        RECT 0.090 2.030 0.590 2.190 ;
        RECT 0.430 2.190 0.590 2.975 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.940 6.740 1.100 7.340 ;
        RECT 7.090 6.740 7.250 7.340 ;
        RECT 8.590 6.740 8.750 7.340 ;
        RECT 11.800 6.740 11.960 7.340 ;
        RECT 0.000 7.340 14.880 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.430 0.440 1.610 0.600 ;
      RECT 13.400 0.550 13.560 0.910 ;
      RECT 0.430 0.600 0.590 0.990 ;
      RECT 1.450 0.600 1.610 1.060 ;
      RECT 2.910 0.600 3.140 0.700 ;
      RECT 7.730 0.610 7.930 0.850 ;
      RECT 9.630 0.610 9.830 0.850 ;
      RECT 2.470 0.700 3.140 0.960 ;
      RECT 0.940 0.800 1.100 1.690 ;
      RECT 7.730 0.850 8.350 0.870 ;
      RECT 9.630 0.850 10.250 0.870 ;
      RECT 7.770 0.870 8.350 1.080 ;
      RECT 9.670 0.870 10.250 1.080 ;
      RECT 13.370 0.910 13.560 1.150 ;
      RECT 2.470 0.960 2.630 1.060 ;
      RECT 2.910 0.960 3.140 1.000 ;
      RECT 1.450 1.060 2.630 1.220 ;
      RECT 8.050 1.080 8.350 1.150 ;
      RECT 9.950 1.080 10.250 1.150 ;
      RECT 13.370 1.150 13.530 1.370 ;
      RECT 6.800 1.300 7.100 1.370 ;
      RECT 11.900 1.300 12.200 1.370 ;
      RECT 14.050 1.300 14.350 1.370 ;
      RECT 6.800 1.370 12.200 1.530 ;
      RECT 13.370 1.370 14.350 1.530 ;
      RECT 6.800 1.530 7.100 1.600 ;
      RECT 11.900 1.530 12.200 1.600 ;
      RECT 13.370 1.530 13.530 2.270 ;
      RECT 14.050 1.530 14.350 1.600 ;
      RECT 0.635 1.690 3.300 1.850 ;
      RECT 4.650 1.750 4.950 1.820 ;
      RECT 8.050 1.750 8.350 1.820 ;
      RECT 9.250 1.750 9.550 1.820 ;
      RECT 9.950 1.750 10.250 2.050 ;
      RECT 4.650 1.820 9.550 1.980 ;
      RECT 1.450 1.850 1.610 2.975 ;
      RECT 4.650 1.980 4.950 2.050 ;
      RECT 8.050 1.980 8.350 2.050 ;
      RECT 9.250 1.980 9.550 2.050 ;
      RECT 1.960 2.030 3.140 2.190 ;
      RECT 10.020 2.050 10.180 2.270 ;
      RECT 5.870 2.170 7.730 2.200 ;
      RECT 1.960 2.190 2.120 3.160 ;
      RECT 2.980 2.190 3.140 2.975 ;
      RECT 5.800 2.200 7.730 2.220 ;
      RECT 5.800 2.220 7.830 2.270 ;
      RECT 5.800 2.270 10.180 2.330 ;
      RECT 13.370 2.270 13.560 2.540 ;
      RECT 5.800 2.330 6.100 2.500 ;
      RECT 7.570 2.330 10.180 2.380 ;
      RECT 0.940 2.375 1.100 3.160 ;
      RECT 7.670 2.380 10.180 2.430 ;
      RECT 9.570 2.430 9.730 2.610 ;
      RECT 13.400 2.540 13.560 3.210 ;
      RECT 7.730 2.610 7.890 2.650 ;
      RECT 9.570 2.610 9.790 2.890 ;
      RECT 7.730 2.650 8.350 2.950 ;
      RECT 3.850 2.800 4.150 2.870 ;
      RECT 6.700 2.800 7.000 2.870 ;
      RECT 3.850 2.870 7.000 3.030 ;
      RECT 9.630 2.890 9.790 3.210 ;
      RECT 7.730 2.950 7.890 3.210 ;
      RECT 3.850 3.030 4.150 3.100 ;
      RECT 6.700 3.030 7.000 3.100 ;
      RECT 0.940 3.160 2.120 3.320 ;
      RECT 7.760 4.270 9.280 4.430 ;
      RECT 5.080 4.310 5.580 4.880 ;
      RECT 6.020 4.310 6.230 4.570 ;
      RECT 9.770 4.310 10.270 4.880 ;
      RECT 1.450 4.340 1.610 4.360 ;
      RECT 6.580 4.340 6.740 4.360 ;
      RECT 11.800 4.340 11.960 4.360 ;
      RECT 12.890 4.340 13.050 4.360 ;
      RECT 0.430 4.350 0.590 5.010 ;
      RECT 1.370 4.360 1.610 4.600 ;
      RECT 6.580 4.360 6.780 4.600 ;
      RECT 11.720 4.360 11.960 4.600 ;
      RECT 12.820 4.360 13.050 4.600 ;
      RECT 7.760 4.430 7.920 4.710 ;
      RECT 9.120 4.430 9.280 4.570 ;
      RECT 6.020 4.570 6.180 5.220 ;
      RECT 1.370 4.600 1.530 5.220 ;
      RECT 6.620 4.600 6.780 5.220 ;
      RECT 11.720 4.600 11.880 4.820 ;
      RECT 12.820 4.600 12.980 4.820 ;
      RECT 7.720 4.710 7.920 4.950 ;
      RECT 11.720 4.820 13.080 4.980 ;
      RECT 5.180 4.880 5.480 5.030 ;
      RECT 9.870 4.880 10.170 5.030 ;
      RECT 7.720 4.950 7.880 5.620 ;
      RECT 11.720 4.980 11.880 5.220 ;
      RECT 12.920 4.980 13.080 6.740 ;
      RECT 0.430 5.010 0.630 5.290 ;
      RECT 2.100 5.100 2.400 5.170 ;
      RECT 7.200 5.150 7.500 5.220 ;
      RECT 8.800 5.150 9.100 5.220 ;
      RECT 10.900 5.150 11.200 5.220 ;
      RECT 2.010 5.170 2.490 5.220 ;
      RECT 1.370 5.220 6.230 5.380 ;
      RECT 6.620 5.220 7.500 5.380 ;
      RECT 8.800 5.220 11.880 5.380 ;
      RECT 0.470 5.290 0.630 5.570 ;
      RECT 2.100 5.380 2.400 5.400 ;
      RECT 7.200 5.380 7.500 5.450 ;
      RECT 8.800 5.380 9.100 5.450 ;
      RECT 10.900 5.380 11.200 5.450 ;
      RECT 0.470 5.570 1.330 5.600 ;
      RECT 0.470 5.600 1.400 5.730 ;
      RECT 4.050 5.600 4.350 5.670 ;
      RECT 6.300 5.600 6.600 5.670 ;
      RECT 7.560 5.620 7.990 5.670 ;
      RECT 4.050 5.670 7.990 5.830 ;
      RECT 0.470 5.730 0.630 6.410 ;
      RECT 1.100 5.730 1.400 5.900 ;
      RECT 11.400 5.800 11.700 5.870 ;
      RECT 4.050 5.830 4.350 5.900 ;
      RECT 6.300 5.830 6.600 5.900 ;
      RECT 7.720 5.830 7.990 5.870 ;
      RECT 7.720 5.870 11.700 6.030 ;
      RECT 7.720 6.030 7.880 6.690 ;
      RECT 11.400 6.030 11.700 6.100 ;
      RECT 7.200 6.150 7.500 6.270 ;
      RECT 2.100 6.250 2.400 6.320 ;
      RECT 12.400 6.250 12.700 6.320 ;
      RECT 5.210 6.270 7.500 6.310 ;
      RECT 9.910 6.270 11.180 6.310 ;
      RECT 5.180 6.310 7.500 6.430 ;
      RECT 9.870 6.310 11.180 6.320 ;
      RECT 1.960 6.320 4.590 6.480 ;
      RECT 9.870 6.320 12.700 6.430 ;
      RECT 0.430 6.410 0.630 6.690 ;
      RECT 5.180 6.430 5.580 6.460 ;
      RECT 7.200 6.430 7.500 6.450 ;
      RECT 9.870 6.430 10.270 6.460 ;
      RECT 11.020 6.430 12.700 6.480 ;
      RECT 5.080 6.460 5.580 7.030 ;
      RECT 9.770 6.460 10.270 7.030 ;
      RECT 1.960 6.480 2.400 6.550 ;
      RECT 4.430 6.480 4.590 7.030 ;
      RECT 12.400 6.480 12.700 6.550 ;
      RECT 1.960 6.550 2.180 6.990 ;
      RECT 0.430 6.690 0.590 7.010 ;
      RECT 7.720 6.690 7.920 6.940 ;
      RECT 11.300 6.700 11.600 6.770 ;
      RECT 12.890 6.740 13.080 6.990 ;
      RECT 10.760 6.770 11.600 6.930 ;
      RECT 10.760 6.930 10.920 7.030 ;
      RECT 11.300 6.930 11.600 7.000 ;
      RECT 7.760 6.940 7.920 6.950 ;
      RECT 1.960 6.990 2.120 7.000 ;
      RECT 12.890 6.990 13.050 7.000 ;
  END
END tc_schdfrbp_1

END LIBRARY

# Written by thresh.views.lef from tc_schsdfrbp_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tc_schsdfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tc_schsdfrbp_1 0 0 ;
  SIZE 16.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE tc_DoubleSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8556 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.460 0.550 16.620 0.910 ;
        RECT 16.460 0.910 16.630 1.150 ;
        RECT 16.470 1.150 16.630 1.780 ;
        RECT 15.660 1.780 16.710 2.070 ;
        RECT 16.420 2.070 16.580 2.270 ;
        RECT 16.420 2.270 16.620 2.540 ;
        RECT 16.460 2.540 16.620 3.210 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.300 0.550 14.460 0.910 ;
        RECT 14.220 0.910 14.460 1.150 ;
        RECT 14.220 1.150 14.380 1.780 ;
        RECT 13.410 1.780 14.460 1.810 ;
        RECT 13.410 1.810 14.480 2.070 ;
        RECT 14.320 2.070 14.480 2.270 ;
        RECT 14.300 2.270 14.480 2.540 ;
        RECT 14.300 2.540 14.460 3.210 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1690 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.950 0.555 6.000 0.845 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.880 4.255 2.930 4.545 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.800 2.250 14.100 2.270 ;
        RECT 8.720 2.270 14.100 2.430 ;
        RECT 8.720 2.430 8.950 2.450 ;
        RECT 13.800 2.430 14.100 2.550 ;
        RECT 5.450 2.450 5.750 2.520 ;
        RECT 8.650 2.450 8.950 2.520 ;
        RECT 5.450 2.520 5.840 2.600 ;
        RECT 6.260 2.520 8.950 2.600 ;
        RECT 5.450 2.600 8.950 2.680 ;
        RECT 5.450 2.680 6.530 2.750 ;
        RECT 8.650 2.680 8.950 2.750 ;
        RECT 5.480 2.750 6.530 2.890 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.450 2.800 4.750 2.870 ;
        RECT 4.360 2.870 4.840 2.950 ;
        RECT 4.250 2.950 5.300 3.240 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.900 1.450 4.200 1.520 ;
        RECT 3.840 1.520 4.290 1.555 ;
        RECT 3.840 1.555 4.890 1.845 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 0.700 3.650 2.140 ;
        RECT 3.490 2.140 3.940 3.560 ;
        RECT 14.810 2.270 14.970 3.560 ;
        RECT 15.830 2.270 15.990 3.560 ;
        RECT 2.470 2.375 2.630 3.560 ;
        RECT 9.140 2.610 9.300 3.560 ;
        RECT 11.040 2.610 11.200 3.560 ;
        RECT 0.000 3.560 16.800 4.000 ;
        RECT 0.940 4.000 1.100 5.290 ;
        RECT 4.290 4.000 4.450 4.600 ;
        RECT 5.820 4.000 5.980 4.600 ;
        RECT 9.010 4.000 9.170 4.600 ;
        RECT 13.210 4.000 13.370 4.600 ;
        RECT 14.265 4.000 14.425 4.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.800 0.220 ;
        RECT 0.090 0.220 0.250 2.030 ;
        RECT 1.960 0.220 2.120 0.880 ;
        RECT 4.000 0.220 4.160 0.820 ;
        RECT 9.140 0.220 9.300 0.870 ;
        RECT 11.040 0.220 11.200 0.870 ;
        RECT 14.810 0.220 14.970 1.150 ;
        RECT 15.830 0.220 15.990 1.100 ;
        RECT 0.090 2.030 0.590 2.190 ;
        RECT 0.430 2.190 0.590 2.975 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.940 6.410 1.100 7.340 ;
        RECT 3.780 6.740 3.940 7.340 ;
        RECT 9.010 6.740 9.170 7.340 ;
        RECT 10.510 6.740 10.670 7.340 ;
        RECT 13.720 6.740 13.880 7.340 ;
        RECT 0.000 7.340 16.800 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.430 0.440 1.610 0.600 ;
      RECT 15.320 0.550 15.480 1.370 ;
      RECT 4.510 0.560 4.730 0.820 ;
      RECT 0.430 0.600 0.590 0.990 ;
      RECT 1.450 0.600 1.610 1.060 ;
      RECT 2.910 0.600 3.140 0.700 ;
      RECT 9.650 0.610 9.880 0.850 ;
      RECT 11.470 0.610 11.710 0.870 ;
      RECT 2.470 0.700 3.140 0.960 ;
      RECT 0.940 0.800 1.100 1.690 ;
      RECT 4.570 0.820 4.730 1.120 ;
      RECT 9.650 0.850 10.250 0.870 ;
      RECT 9.720 0.870 10.250 1.080 ;
      RECT 11.470 0.870 11.630 1.370 ;
      RECT 2.470 0.960 2.630 1.060 ;
      RECT 2.910 0.960 3.140 1.000 ;
      RECT 4.950 1.050 5.250 1.120 ;
      RECT 1.450 1.060 2.630 1.220 ;
      RECT 9.950 1.080 10.250 1.150 ;
      RECT 4.570 1.120 5.250 1.280 ;
      RECT 7.700 1.250 8.000 1.320 ;
      RECT 4.950 1.280 5.250 1.350 ;
      RECT 15.950 1.300 16.250 1.370 ;
      RECT 7.700 1.320 9.680 1.370 ;
      RECT 7.700 1.370 12.080 1.480 ;
      RECT 15.320 1.370 16.250 1.530 ;
      RECT 7.700 1.480 8.000 1.550 ;
      RECT 9.520 1.480 12.080 1.530 ;
      RECT 11.920 1.530 12.080 1.750 ;
      RECT 15.320 1.530 15.480 3.210 ;
      RECT 15.950 1.530 16.250 1.600 ;
      RECT 0.635 1.690 3.300 1.850 ;
      RECT 6.600 1.750 6.900 1.820 ;
      RECT 9.950 1.750 10.250 1.820 ;
      RECT 11.200 1.750 11.500 1.820 ;
      RECT 11.850 1.750 12.150 2.050 ;
      RECT 6.600 1.820 11.500 1.980 ;
      RECT 1.450 1.850 1.610 2.975 ;
      RECT 6.600 1.980 6.900 2.050 ;
      RECT 9.950 1.980 10.250 2.050 ;
      RECT 11.200 1.980 11.500 2.050 ;
      RECT 1.960 2.030 3.140 2.190 ;
      RECT 4.950 2.050 5.250 2.120 ;
      RECT 4.290 2.120 5.250 2.280 ;
      RECT 1.960 2.190 2.120 3.160 ;
      RECT 2.980 2.190 3.140 2.975 ;
      RECT 4.290 2.280 4.450 2.400 ;
      RECT 4.950 2.280 5.250 2.350 ;
      RECT 0.940 2.375 1.100 3.160 ;
      RECT 9.650 2.610 9.810 2.650 ;
      RECT 11.550 2.610 11.710 2.650 ;
      RECT 9.650 2.650 10.250 2.950 ;
      RECT 11.550 2.650 12.150 2.950 ;
      RECT 9.650 2.950 9.810 3.210 ;
      RECT 11.550 2.950 11.710 3.210 ;
      RECT 0.940 3.160 2.120 3.320 ;
      RECT 9.680 4.270 11.200 4.430 ;
      RECT 7.000 4.310 7.500 4.880 ;
      RECT 7.920 4.310 8.150 4.570 ;
      RECT 11.690 4.310 12.190 4.880 ;
      RECT 3.270 4.340 3.430 4.360 ;
      RECT 3.780 4.340 3.940 4.360 ;
      RECT 4.800 4.340 4.960 4.360 ;
      RECT 5.310 4.340 5.470 4.360 ;
      RECT 8.500 4.340 8.660 4.360 ;
      RECT 13.720 4.340 13.880 4.360 ;
      RECT 14.810 4.340 14.970 4.360 ;
      RECT 0.430 4.350 0.590 5.010 ;
      RECT 3.270 4.360 3.480 4.600 ;
      RECT 3.780 4.360 3.980 4.600 ;
      RECT 4.720 4.360 4.960 4.600 ;
      RECT 5.270 4.360 5.470 4.600 ;
      RECT 8.500 4.360 8.730 4.600 ;
      RECT 13.670 4.360 13.880 4.600 ;
      RECT 14.770 4.360 14.970 4.600 ;
      RECT 9.680 4.430 9.840 4.710 ;
      RECT 11.040 4.430 11.200 4.570 ;
      RECT 7.920 4.570 8.080 5.220 ;
      RECT 3.320 4.600 3.480 5.220 ;
      RECT 3.820 4.600 3.980 4.770 ;
      RECT 4.720 4.600 4.880 4.770 ;
      RECT 5.270 4.600 5.430 5.170 ;
      RECT 8.570 4.600 8.730 5.220 ;
      RECT 13.670 4.600 13.830 4.820 ;
      RECT 14.770 4.600 14.930 4.820 ;
      RECT 9.620 4.710 9.840 4.950 ;
      RECT 3.820 4.770 4.080 4.820 ;
      RECT 4.670 4.770 4.880 4.820 ;
      RECT 3.820 4.820 4.880 4.930 ;
      RECT 13.670 4.820 15.030 4.980 ;
      RECT 2.750 4.850 3.050 4.920 ;
      RECT 7.100 4.880 7.400 5.030 ;
      RECT 11.790 4.880 12.090 5.030 ;
      RECT 1.320 4.920 3.050 5.080 ;
      RECT 3.920 4.930 4.830 4.980 ;
      RECT 9.620 4.950 9.780 5.620 ;
      RECT 13.670 4.980 13.830 5.220 ;
      RECT 14.870 4.980 15.030 6.740 ;
      RECT 0.370 5.010 0.590 5.290 ;
      RECT 1.320 5.080 1.480 5.470 ;
      RECT 2.750 5.080 3.050 5.150 ;
      RECT 9.100 5.150 9.400 5.220 ;
      RECT 10.750 5.150 11.050 5.220 ;
      RECT 12.850 5.150 13.150 5.220 ;
      RECT 5.270 5.170 5.590 5.220 ;
      RECT 3.320 5.220 8.150 5.380 ;
      RECT 8.570 5.220 9.400 5.380 ;
      RECT 10.750 5.220 13.830 5.380 ;
      RECT 0.370 5.290 0.530 5.470 ;
      RECT 5.570 5.380 5.730 6.720 ;
      RECT 9.100 5.380 9.400 5.450 ;
      RECT 10.750 5.380 11.050 5.450 ;
      RECT 12.850 5.380 13.150 5.450 ;
      RECT 0.370 5.470 1.480 5.630 ;
      RECT 3.050 5.600 3.350 5.670 ;
      RECT 4.950 5.600 5.250 5.670 ;
      RECT 5.950 5.600 6.250 5.670 ;
      RECT 8.250 5.600 8.550 5.670 ;
      RECT 9.460 5.620 9.910 5.670 ;
      RECT 0.370 5.630 0.530 6.410 ;
      RECT 3.050 5.670 5.250 5.830 ;
      RECT 5.950 5.670 9.980 5.830 ;
      RECT 13.300 5.800 13.600 5.870 ;
      RECT 3.050 5.830 3.350 5.900 ;
      RECT 4.950 5.830 5.250 5.900 ;
      RECT 5.950 5.830 6.250 5.900 ;
      RECT 8.250 5.830 8.550 5.900 ;
      RECT 9.620 5.830 9.980 5.870 ;
      RECT 9.620 5.870 13.600 6.030 ;
      RECT 9.620 6.030 9.780 6.690 ;
      RECT 13.300 6.030 13.600 6.100 ;
      RECT 9.100 6.150 9.400 6.270 ;
      RECT 14.350 6.250 14.650 6.320 ;
      RECT 7.160 6.270 9.400 6.310 ;
      RECT 11.810 6.270 13.080 6.310 ;
      RECT 7.100 6.310 9.400 6.430 ;
      RECT 11.790 6.310 13.080 6.320 ;
      RECT 3.020 6.320 4.980 6.480 ;
      RECT 11.790 6.320 14.650 6.430 ;
      RECT 0.370 6.410 0.590 6.690 ;
      RECT 7.100 6.430 7.500 6.460 ;
      RECT 9.100 6.430 9.400 6.450 ;
      RECT 11.790 6.430 12.190 6.460 ;
      RECT 12.920 6.430 14.650 6.480 ;
      RECT 7.000 6.460 7.500 7.030 ;
      RECT 11.690 6.460 12.190 7.030 ;
      RECT 3.020 6.480 3.180 6.740 ;
      RECT 4.820 6.480 4.980 6.740 ;
      RECT 14.350 6.480 14.650 6.550 ;
      RECT 0.430 6.690 0.590 7.010 ;
      RECT 9.620 6.690 9.840 6.940 ;
      RECT 13.200 6.700 13.500 6.770 ;
      RECT 5.570 6.720 6.190 6.770 ;
      RECT 2.960 6.740 3.180 6.990 ;
      RECT 4.820 6.740 5.385 6.990 ;
      RECT 14.810 6.740 15.030 6.990 ;
      RECT 5.570 6.770 6.415 6.880 ;
      RECT 12.680 6.770 13.500 6.930 ;
      RECT 5.915 6.880 6.415 7.030 ;
      RECT 12.680 6.930 12.840 7.030 ;
      RECT 13.200 6.930 13.500 7.000 ;
      RECT 9.680 6.940 9.840 6.950 ;
      RECT 2.960 6.990 3.120 7.000 ;
      RECT 4.885 6.990 5.385 7.000 ;
      RECT 14.810 6.990 14.970 7.000 ;
  END
END tc_schsdfrbp_1

END LIBRARY

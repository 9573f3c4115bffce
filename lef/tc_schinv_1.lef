# Written by thresh.views.lef from tc_schinv_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tc_schinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tc_schinv_1 0 0 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE tc_DoubleSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0230 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 4.390 1.820 5.700 ;
        RECT 1.660 5.700 2.710 5.990 ;
        RECT 1.660 5.990 1.820 6.970 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.105 4.255 3.405 4.545 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 0.700 3.650 3.560 ;
        RECT 2.470 2.375 2.630 3.560 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.940 4.000 1.100 5.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.090 0.220 0.250 2.030 ;
        RECT 1.960 0.220 2.120 0.880 ;
        RECT 0.090 2.030 0.590 2.190 ;
        RECT 0.430 2.190 0.590 2.975 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.940 6.370 1.100 7.340 ;
        RECT 0.000 7.340 3.840 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.430 0.440 1.610 0.600 ;
      RECT 0.430 0.600 0.590 0.990 ;
      RECT 1.450 0.600 1.610 1.060 ;
      RECT 2.910 0.600 3.140 0.700 ;
      RECT 2.470 0.700 3.140 0.960 ;
      RECT 0.940 0.800 1.100 1.690 ;
      RECT 2.470 0.960 2.630 1.060 ;
      RECT 2.910 0.960 3.140 1.000 ;
      RECT 1.450 1.060 2.630 1.220 ;
      RECT 0.635 1.690 3.300 1.850 ;
      RECT 1.450 1.850 1.610 2.975 ;
      RECT 1.960 2.030 3.140 2.190 ;
      RECT 1.960 2.190 2.120 3.160 ;
      RECT 2.980 2.190 3.140 2.975 ;
      RECT 0.940 2.375 1.100 3.160 ;
      RECT 0.940 3.160 2.120 3.320 ;
      RECT 0.430 4.390 0.590 5.780 ;
      RECT 1.195 5.730 1.355 5.780 ;
      RECT 0.430 5.780 1.355 5.940 ;
      RECT 0.430 5.940 0.590 6.970 ;
      RECT 1.195 5.940 1.355 5.990 ;
  END
END tc_schinv_1

END LIBRARY

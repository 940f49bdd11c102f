VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_lsup_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN us_lsup_x1 0 0 ;
  SIZE 11.520 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7011 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.650 0.805 3.050 ;
        RECT 0.515 2.760 3.575 2.920 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6302 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.975 0.770 9.265 2.190 ;
        RECT 6.990 1.590 10.035 1.830 ;
        RECT 9.875 1.590 10.035 1.880 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
        RECT 0.310 3.560 0.470 5.360 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.190 0.460 8.490 3.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
        RECT 2.080 -0.220 2.240 2.580 ;
        RECT 2.950 -0.220 3.110 2.480 ;
        RECT 4.610 -0.220 4.770 2.480 ;
        RECT 9.875 -0.220 10.035 1.050 ;
        RECT 10.215 -0.220 10.375 2.710 ;
        RECT 9.875 2.450 10.375 2.710 ;
        RECT 2.080 4.980 2.240 7.780 ;
        RECT 2.950 5.080 3.110 7.780 ;
        RECT 4.610 5.080 4.770 7.780 ;
        RECT 0.310 6.370 0.470 7.780 ;
        RECT 9.950 6.510 10.550 7.780 ;
        RECT 0.000 7.340 11.520 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.780 0.860 3.940 3.260 ;
      RECT 5.440 0.860 5.600 3.260 ;
      RECT 6.930 2.370 8.490 2.530 ;
      RECT 8.190 2.370 8.490 3.090 ;
      RECT 3.780 3.100 7.740 3.260 ;
      RECT 7.480 3.100 7.740 3.360 ;
      RECT 3.780 4.300 10.880 4.460 ;
      RECT 3.780 4.300 3.940 6.700 ;
      RECT 5.440 4.300 5.600 6.700 ;
      RECT 0.820 4.420 0.980 6.970 ;
      RECT 0.820 4.640 3.575 4.800 ;
      RECT 8.260 4.640 8.460 5.630 ;
      RECT 7.520 5.370 7.680 5.970 ;
      RECT 9.950 5.680 10.550 5.970 ;
      RECT 7.520 5.810 10.550 5.970 ;
  END
END us_lsup_x1

END LIBRARY

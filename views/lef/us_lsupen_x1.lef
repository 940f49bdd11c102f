VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_lsupen_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN us_lsupen_x1 0 0 ;
  SIZE 12.960 BY 7.560 ;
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
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4050 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 5.900 10.225 6.600 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9928 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.415 0.770 11.690 0.930 ;
        RECT 10.415 0.770 10.705 2.590 ;
        RECT 9.550 2.430 11.690 2.590 ;
        RECT 9.550 2.430 9.710 3.245 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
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
        RECT 0.000 -0.220 12.960 0.220 ;
        RECT 2.080 -0.220 2.240 2.580 ;
        RECT 2.950 -0.220 3.110 2.480 ;
        RECT 4.610 -0.220 4.770 2.480 ;
        RECT 11.920 -0.220 12.080 3.340 ;
        RECT 11.090 1.600 12.080 1.760 ;
        RECT 11.150 3.180 12.080 3.340 ;
        RECT 2.080 4.980 2.240 7.780 ;
        RECT 11.150 5.050 11.865 5.210 ;
        RECT 11.705 5.050 11.865 7.780 ;
        RECT 2.950 5.080 3.110 7.780 ;
        RECT 4.610 5.080 4.770 7.780 ;
        RECT 0.310 6.370 0.470 7.780 ;
        RECT 11.040 6.390 11.865 6.550 ;
        RECT 0.000 7.340 12.960 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.780 0.860 3.940 3.260 ;
      RECT 5.440 0.860 5.600 3.260 ;
      RECT 7.080 1.590 9.380 1.750 ;
      RECT 8.770 1.590 8.930 3.245 ;
      RECT 6.930 2.370 8.490 2.530 ;
      RECT 8.190 2.370 8.490 3.090 ;
      RECT 3.780 3.100 7.740 3.260 ;
      RECT 7.480 3.100 7.740 3.360 ;
      RECT 7.660 4.220 10.820 4.380 ;
      RECT 11.150 4.220 12.315 4.380 ;
      RECT 11.200 4.220 11.360 4.720 ;
      RECT 3.780 4.300 7.940 4.460 ;
      RECT 3.780 4.300 3.940 6.700 ;
      RECT 5.440 4.300 5.600 6.700 ;
      RECT 0.820 4.420 0.980 6.970 ;
      RECT 8.670 4.560 11.360 4.720 ;
      RECT 8.670 4.560 8.830 5.580 ;
      RECT 0.820 4.640 3.575 4.800 ;
      RECT 7.520 4.640 8.420 4.800 ;
      RECT 7.520 4.640 7.680 5.970 ;
      RECT 8.260 4.640 8.420 4.900 ;
      RECT 9.090 4.980 10.160 5.140 ;
      RECT 9.950 4.980 10.110 5.720 ;
      RECT 8.250 5.420 8.830 5.580 ;
      RECT 9.950 5.560 11.300 5.720 ;
      RECT 7.520 5.810 9.350 5.970 ;
  END
END us_lsupen_x1

END LIBRARY

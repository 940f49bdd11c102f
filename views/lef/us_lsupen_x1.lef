VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_lsupen_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN us_lsupen_x1 0 0 ;
  SIZE 13.920 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8007 LAYER Metal1 ;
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
        RECT 11.375 5.420 11.665 6.120 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9928 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.375 1.430 12.780 1.590 ;
        RECT 11.375 1.430 11.665 3.250 ;
        RECT 8.310 3.090 12.780 3.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.920 4.000 ;
        RECT 0.310 3.560 0.470 5.380 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 5.700 0.460 6.000 3.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
        RECT 2.080 -0.220 2.240 2.580 ;
        RECT 2.950 -0.220 3.110 2.480 ;
        RECT 4.610 -0.220 4.770 2.480 ;
        RECT 12.960 -0.220 13.120 2.420 ;
        RECT 12.180 2.260 13.120 2.420 ;
        RECT 2.080 4.980 2.240 7.780 ;
        RECT 2.950 5.080 3.110 7.780 ;
        RECT 4.610 5.080 4.770 7.780 ;
        RECT 12.130 5.810 12.390 7.780 ;
        RECT 0.310 6.675 0.470 7.780 ;
        RECT 0.000 7.340 13.920 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.780 0.860 3.940 3.260 ;
      RECT 5.700 1.165 6.000 2.785 ;
      RECT 7.730 1.590 10.700 1.750 ;
      RECT 7.730 1.590 7.890 2.880 ;
      RECT 5.700 1.920 7.890 2.080 ;
      RECT 3.780 3.100 7.570 3.260 ;
      RECT 3.780 4.300 7.940 4.460 ;
      RECT 3.780 4.300 3.940 6.700 ;
      RECT 0.820 4.640 3.575 4.800 ;
      RECT 0.820 4.640 0.980 6.935 ;
      RECT 5.770 4.775 5.930 6.395 ;
      RECT 10.440 4.980 13.405 5.140 ;
      RECT 5.770 5.810 10.700 5.970 ;
  END
END us_lsupen_x1

END LIBRARY

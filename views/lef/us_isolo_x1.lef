VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_isolo_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN us_isolo_x1 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.230 1.330 0.520 1.730 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 1.330 1.330 1.730 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.165 4.470 1.455 7.010 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 2.150 0.350 4.000 ;
        RECT 1.210 2.150 1.370 4.000 ;
        RECT 0.000 3.560 1.920 4.000 ;
        RECT 0.785 3.560 0.945 5.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.190 -0.220 0.350 1.150 ;
        RECT 0.785 6.410 0.945 7.780 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.700 0.550 1.790 1.150 ;
      RECT 0.700 0.550 0.860 3.090 ;
  END
END us_isolo_x1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_lsdn_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN us_lsdn_x1 0 0 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9090 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 1.260 1.150 1.660 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.605 4.470 2.895 7.010 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.990 2.395 1.150 4.000 ;
        RECT 2.650 2.395 2.810 4.000 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 2.225 3.560 2.385 5.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.990 -0.220 1.150 1.080 ;
        RECT 2.650 -0.220 2.810 1.080 ;
        RECT 2.225 6.410 2.385 7.780 ;
        RECT 0.000 7.340 3.840 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.820 0.820 1.980 2.995 ;
      RECT 1.820 2.055 3.230 2.215 ;
  END
END us_lsdn_x1

END LIBRARY

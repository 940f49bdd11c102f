VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO us_fill_dh
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN us_fill_dh 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END us_fill_dh

END LIBRARY

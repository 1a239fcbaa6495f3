# ----------------------------------------------------------------------
# dais_tap.lef  Abstract of dais_tap written by python3 -m dais.lef
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dais_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dais_tap 0 0 ;
  SIZE 1.920 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.060 1.920 6.540 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.360 1.920 12.840 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END dais_tap

END LIBRARY

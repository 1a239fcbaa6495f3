# ----------------------------------------------------------------------
# dais_inv_1.lef  Abstract of dais_inv_1 written by python3 -m dais.lef
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dais_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dais_inv_1 0 0 ;
  SIZE 8.160 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN AL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.690 2.590 5.890 3.080 ;
    END
  END AL
  PIN AH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.230 8.320 5.980 8.480 ;
    END
  END AH
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.235 0.500 6.395 3.920 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.565 5.560 6.725 11.590 ;
        RECT 6.725 7.900 7.045 8.060 ;
    END
  END YH
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.415 0.500 0.575 11.390 ;
        RECT 1.435 10.310 1.595 11.590 ;
        RECT 0.415 11.390 1.435 11.550 ;
        RECT 0.415 11.550 0.575 11.590 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.060 8.160 6.540 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 10.310 2.120 12.360 ;
        RECT 4.090 10.310 4.250 12.360 ;
        RECT 6.055 10.310 6.215 12.360 ;
        RECT 0.000 12.360 8.160 12.840 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
        RECT 3.530 0.240 3.690 1.440 ;
        RECT 5.725 0.240 5.885 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.275 0.500 1.435 2.640 ;
      RECT 1.815 0.500 2.855 0.660 ;
      RECT 2.855 0.500 3.015 1.440 ;
      RECT 4.515 0.500 4.675 3.580 ;
      RECT 5.025 0.500 5.185 2.640 ;
      RECT 1.815 0.660 1.975 1.100 ;
      RECT 2.325 0.840 2.485 4.260 ;
      RECT 1.275 2.640 2.325 2.800 ;
      RECT 4.975 2.640 5.235 2.800 ;
      RECT 1.275 2.800 1.435 4.260 ;
      RECT 5.025 2.800 5.185 3.580 ;
      RECT 3.295 2.980 4.515 3.140 ;
      RECT 1.815 3.320 1.975 4.480 ;
      RECT 3.530 3.320 3.690 4.480 ;
      RECT 5.725 3.320 5.885 4.480 ;
      RECT 6.745 3.320 6.905 4.480 ;
      RECT 7.495 3.320 7.655 4.640 ;
      RECT 0.755 4.480 7.495 4.640 ;
      RECT 2.515 4.640 2.675 6.155 ;
      RECT 3.025 4.640 3.185 6.155 ;
      RECT 4.090 4.640 4.250 6.155 ;
      RECT 6.055 4.640 6.215 6.155 ;
      RECT 3.550 5.560 3.710 6.870 ;
      RECT 4.960 5.560 5.120 7.290 ;
      RECT 5.485 5.560 5.645 7.690 ;
      RECT 1.100 6.105 1.420 6.505 ;
      RECT 2.490 6.155 2.700 6.445 ;
      RECT 3.000 6.155 3.210 6.445 ;
      RECT 4.065 6.155 4.275 6.445 ;
      RECT 6.030 6.155 6.240 6.445 ;
      RECT 2.515 6.445 2.675 6.500 ;
      RECT 3.025 6.445 3.185 6.500 ;
      RECT 4.090 6.445 4.250 6.500 ;
      RECT 6.055 6.445 6.215 6.500 ;
      RECT 1.690 6.710 1.850 9.340 ;
      RECT 1.850 6.710 3.550 6.870 ;
      RECT 3.770 7.290 5.120 7.450 ;
      RECT 4.475 7.690 5.645 7.850 ;
      RECT 2.180 8.940 4.960 9.100 ;
      RECT 4.960 8.940 5.120 10.570 ;
      RECT 0.925 9.340 3.025 9.500 ;
      RECT 3.025 9.340 3.185 10.910 ;
      RECT 5.320 9.340 5.645 9.500 ;
      RECT 0.925 9.500 1.085 10.910 ;
      RECT 5.485 9.500 5.645 10.570 ;
      RECT 2.500 10.310 2.660 11.390 ;
      RECT 3.550 10.310 3.710 11.590 ;
      RECT 2.500 11.390 3.550 11.550 ;
      RECT 2.500 11.550 2.660 11.590 ;
  END
END dais_inv_1

END LIBRARY

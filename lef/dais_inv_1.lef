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
  SIZE 8.640 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN AL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.680 2.590 6.080 3.080 ;
    END
  END AL
  PIN AH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 8.320 6.585 8.480 ;
    END
  END AH
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.425 0.500 6.585 3.920 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.170 5.560 7.330 11.620 ;
        RECT 7.330 7.900 7.650 8.060 ;
    END
  END YH
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.415 0.500 0.575 11.420 ;
        RECT 1.435 10.340 1.595 11.620 ;
        RECT 0.415 11.420 1.435 11.580 ;
        RECT 0.415 11.580 0.575 11.620 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.060 8.640 6.540 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.675 10.340 3.835 12.360 ;
        RECT 4.710 10.340 4.870 12.360 ;
        RECT 6.660 10.340 6.820 12.360 ;
        RECT 0.000 12.360 8.640 12.840 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
        RECT 3.605 0.240 3.765 2.460 ;
        RECT 5.915 0.240 6.075 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.305 0.500 1.465 2.800 ;
      RECT 2.835 0.500 2.995 2.980 ;
      RECT 4.705 0.500 4.865 3.580 ;
      RECT 5.215 0.500 5.375 2.640 ;
      RECT 1.465 2.640 2.485 2.800 ;
      RECT 3.255 2.640 4.705 2.800 ;
      RECT 5.165 2.640 5.425 2.800 ;
      RECT 1.305 2.800 1.465 4.260 ;
      RECT 2.325 2.800 2.485 4.260 ;
      RECT 5.215 2.800 5.375 3.580 ;
      RECT 2.835 2.980 3.345 3.140 ;
      RECT 3.345 2.980 3.505 4.260 ;
      RECT 1.815 3.320 1.975 4.480 ;
      RECT 2.835 3.320 2.995 4.480 ;
      RECT 3.865 3.320 4.025 4.480 ;
      RECT 5.915 3.320 6.075 4.480 ;
      RECT 6.935 3.320 7.095 4.480 ;
      RECT 7.685 3.320 7.845 4.640 ;
      RECT 0.755 4.480 7.685 4.640 ;
      RECT 1.620 4.640 1.780 6.155 ;
      RECT 2.130 4.640 2.290 6.155 ;
      RECT 4.710 4.640 4.870 6.155 ;
      RECT 6.660 4.640 6.820 6.155 ;
      RECT 2.640 5.560 2.800 10.940 ;
      RECT 3.150 5.560 3.310 6.155 ;
      RECT 3.660 5.560 3.820 6.880 ;
      RECT 5.565 5.560 5.725 7.260 ;
      RECT 6.090 5.560 6.250 7.500 ;
      RECT 1.120 6.105 1.400 6.505 ;
      RECT 1.595 6.155 1.805 6.445 ;
      RECT 2.105 6.155 2.315 6.445 ;
      RECT 3.125 6.155 3.335 6.445 ;
      RECT 4.685 6.155 4.895 6.445 ;
      RECT 6.635 6.155 6.845 6.445 ;
      RECT 1.620 6.445 1.780 6.500 ;
      RECT 2.130 6.445 2.290 6.500 ;
      RECT 3.150 6.445 3.310 6.500 ;
      RECT 6.660 6.445 6.820 6.500 ;
      RECT 3.150 6.720 3.660 6.880 ;
      RECT 3.150 6.880 3.310 10.000 ;
      RECT 3.895 7.100 5.565 7.260 ;
      RECT 5.080 7.500 6.250 7.660 ;
      RECT 3.895 8.970 5.565 9.130 ;
      RECT 5.565 8.970 5.725 10.600 ;
      RECT 0.925 9.370 2.640 9.530 ;
      RECT 5.925 9.370 6.250 9.530 ;
      RECT 0.925 9.530 1.085 10.940 ;
      RECT 6.090 9.530 6.250 10.600 ;
      RECT 3.150 10.000 4.200 10.160 ;
      RECT 4.200 10.000 4.360 11.620 ;
      RECT 3.150 10.160 3.310 11.620 ;
      RECT 2.130 10.340 2.290 11.420 ;
      RECT 2.130 11.420 3.150 11.580 ;
      RECT 2.130 11.580 2.290 11.620 ;
  END
END dais_inv_1

END LIBRARY

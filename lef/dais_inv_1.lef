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
        RECT 4.530 2.590 4.730 3.080 ;
    END
  END AL
  PIN AH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.230 8.320 5.880 8.480 ;
    END
  END AH
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.075 0.500 5.235 3.920 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.975 5.560 7.135 11.590 ;
        RECT 7.135 7.900 7.280 8.060 ;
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
        RECT 0.000 6.060 8.640 6.540 ;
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
        RECT 5.385 10.310 5.545 12.360 ;
        RECT 6.465 10.310 6.625 12.360 ;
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
        RECT 2.470 0.240 2.630 1.440 ;
        RECT 4.565 0.240 4.725 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.305 0.500 1.465 2.640 ;
      RECT 3.355 0.500 3.515 3.580 ;
      RECT 3.865 0.500 4.025 2.640 ;
      RECT 1.305 2.640 1.815 2.800 ;
      RECT 1.815 2.640 1.975 4.260 ;
      RECT 3.815 2.640 4.075 2.800 ;
      RECT 3.865 2.800 4.025 3.580 ;
      RECT 0.780 2.980 1.465 3.140 ;
      RECT 2.235 2.980 3.355 3.140 ;
      RECT 1.305 3.140 1.465 4.480 ;
      RECT 2.470 3.320 2.630 4.480 ;
      RECT 4.565 3.320 4.725 4.480 ;
      RECT 5.585 3.320 5.745 4.480 ;
      RECT 6.335 3.320 6.465 4.640 ;
      RECT 6.465 3.320 6.495 6.500 ;
      RECT 1.305 4.480 6.335 4.640 ;
      RECT 6.495 4.480 6.625 6.500 ;
      RECT 2.515 4.640 2.675 6.155 ;
      RECT 3.025 4.640 3.185 6.155 ;
      RECT 4.075 4.640 4.235 6.155 ;
      RECT 5.385 4.640 5.545 6.155 ;
      RECT 3.550 5.560 3.710 6.870 ;
      RECT 4.615 5.560 4.775 7.290 ;
      RECT 5.955 5.560 6.115 7.290 ;
      RECT 1.100 6.105 1.420 6.505 ;
      RECT 2.490 6.155 2.700 6.445 ;
      RECT 3.000 6.155 3.210 6.445 ;
      RECT 4.050 6.155 4.260 6.445 ;
      RECT 5.360 6.155 5.570 6.445 ;
      RECT 6.440 6.155 6.465 6.445 ;
      RECT 6.625 6.155 6.650 6.445 ;
      RECT 2.515 6.445 2.675 6.500 ;
      RECT 3.025 6.445 3.185 6.500 ;
      RECT 4.075 6.445 4.235 6.500 ;
      RECT 1.690 6.710 1.850 9.340 ;
      RECT 1.850 6.710 3.550 6.870 ;
      RECT 3.770 7.290 4.775 7.450 ;
      RECT 4.965 7.290 6.115 7.450 ;
      RECT 2.180 8.940 4.615 9.100 ;
      RECT 4.615 8.940 4.775 10.570 ;
      RECT 0.925 9.340 3.025 9.500 ;
      RECT 3.025 9.340 3.185 10.910 ;
      RECT 4.965 9.340 6.115 9.500 ;
      RECT 0.925 9.500 1.085 10.910 ;
      RECT 5.955 9.500 6.115 10.570 ;
      RECT 2.515 10.310 2.675 11.390 ;
      RECT 3.535 10.310 3.695 11.590 ;
      RECT 2.515 11.390 3.535 11.550 ;
      RECT 2.515 11.550 2.675 11.590 ;
  END
END dais_inv_1

END LIBRARY

# ----------------------------------------------------------------------
# dais_lci_1.lef  Abstract of dais_lci_1 written by python3 -m dais.lef
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dais_lci_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dais_lci_1 0 0 ;
  SIZE 8.160 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.415 0.500 1.755 0.660 ;
        RECT 0.415 0.660 0.575 11.480 ;
        RECT 1.595 0.660 1.755 2.460 ;
        RECT 1.435 10.340 1.595 11.480 ;
        RECT 2.455 10.340 2.615 11.480 ;
        RECT 3.475 10.340 3.635 11.480 ;
        RECT 4.495 10.340 4.655 11.640 ;
        RECT 0.415 11.480 4.495 11.640 ;
    END
  END A
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.830 0.500 4.990 3.920 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.300 4.820 7.745 4.980 ;
        RECT 3.300 4.980 3.460 6.500 ;
        RECT 7.585 4.980 7.745 11.620 ;
    END
  END YH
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
        RECT 5.005 10.340 5.165 12.360 ;
        RECT 6.025 10.340 6.185 12.360 ;
        RECT 7.075 10.340 7.235 12.360 ;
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
        RECT 3.225 0.240 3.385 1.440 ;
        RECT 4.320 0.240 4.480 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.670 0.500 2.830 3.580 ;
      RECT 3.810 0.500 3.970 3.580 ;
      RECT 1.085 0.840 1.245 2.640 ;
      RECT 2.105 0.840 2.265 2.640 ;
      RECT 1.085 2.640 2.470 2.800 ;
      RECT 3.970 2.640 4.550 2.800 ;
      RECT 1.270 2.800 1.430 3.580 ;
      RECT 1.730 2.980 2.670 3.140 ;
      RECT 1.780 3.320 1.940 4.480 ;
      RECT 3.240 3.320 3.400 4.480 ;
      RECT 4.320 3.320 4.480 4.480 ;
      RECT 5.340 3.320 5.500 4.480 ;
      RECT 6.090 3.320 6.250 4.640 ;
      RECT 0.755 4.480 6.090 4.640 ;
      RECT 2.280 4.640 2.440 6.155 ;
      RECT 2.790 4.640 2.950 6.155 ;
      RECT 3.665 5.160 6.785 5.320 ;
      RECT 6.625 5.320 6.785 5.820 ;
      RECT 1.770 5.560 1.930 10.000 ;
      RECT 3.970 5.560 4.130 6.155 ;
      RECT 5.485 5.560 5.675 5.820 ;
      RECT 6.055 5.560 6.215 6.155 ;
      RECT 6.565 5.560 6.625 10.600 ;
      RECT 5.515 5.820 5.675 11.620 ;
      RECT 6.625 5.820 6.725 10.600 ;
      RECT 1.120 6.105 1.400 6.505 ;
      RECT 2.255 6.155 2.465 6.445 ;
      RECT 2.765 6.155 2.975 6.445 ;
      RECT 3.945 6.155 4.155 6.445 ;
      RECT 6.030 6.155 6.240 6.445 ;
      RECT 2.790 6.445 2.950 6.500 ;
      RECT 3.970 6.445 4.130 6.500 ;
      RECT 2.320 7.300 5.515 7.460 ;
      RECT 0.925 10.000 5.075 10.160 ;
      RECT 6.725 10.000 7.280 10.160 ;
      RECT 0.925 10.160 1.085 11.280 ;
      RECT 1.945 10.160 2.105 11.280 ;
      RECT 2.965 10.160 3.125 11.280 ;
      RECT 3.985 10.160 4.145 11.280 ;
  END
END dais_lci_1

END LIBRARY

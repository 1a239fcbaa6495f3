# ----------------------------------------------------------------------
# dais_nor2_1.lef  Abstract of dais_nor2_1 written by python3 -m dais.lef
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dais_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dais_nor2_1 0 0 ;
  SIZE 14.400 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN AL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.460 4.820 7.885 4.980 ;
        RECT 3.215 4.980 3.505 5.030 ;
    END
  END AL
  PIN AH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 8.620 2.530 9.020 ;
    END
  END AH
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 4.820 2.190 4.980 ;
        RECT 8.165 4.820 8.425 4.980 ;
        RECT 1.775 4.980 2.140 5.210 ;
        RECT 8.215 4.980 8.375 5.370 ;
        RECT 1.775 5.210 8.215 5.370 ;
    END
  END BL
  PIN BH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.550 7.520 7.810 7.680 ;
        RECT 7.600 7.680 7.760 9.200 ;
        RECT 7.550 9.200 7.810 9.360 ;
    END
  END BH
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.555 0.500 10.715 1.180 ;
        RECT 10.540 1.180 10.715 1.440 ;
        RECT 10.540 1.440 10.700 3.920 ;
        RECT 10.700 2.640 11.120 2.800 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.705 5.560 12.865 6.240 ;
        RECT 12.495 6.240 12.865 6.500 ;
        RECT 12.495 6.500 12.655 11.620 ;
        RECT 12.335 8.040 12.495 8.330 ;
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
        RECT 0.000 6.060 14.400 6.540 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.105 10.340 5.265 12.360 ;
        RECT 6.140 10.340 6.300 12.360 ;
        RECT 7.300 10.340 7.460 12.360 ;
        RECT 10.595 10.340 10.755 12.360 ;
        RECT 11.950 10.340 12.110 12.360 ;
        RECT 0.000 12.360 14.400 12.840 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 14.400 0.240 ;
        RECT 4.930 0.240 5.090 2.460 ;
        RECT 6.050 0.240 6.210 0.760 ;
        RECT 7.420 0.240 7.580 0.760 ;
        RECT 8.485 0.240 8.645 0.760 ;
        RECT 10.010 0.240 10.170 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.150 0.500 1.310 2.640 ;
      RECT 4.355 0.500 4.515 4.260 ;
      RECT 5.490 0.500 5.650 2.640 ;
      RECT 6.850 0.500 7.010 2.640 ;
      RECT 7.945 0.500 8.105 1.430 ;
      RECT 9.435 0.500 9.595 3.840 ;
      RECT 1.725 0.900 4.355 1.060 ;
      RECT 1.725 1.060 1.885 2.350 ;
      RECT 2.765 1.060 2.925 2.350 ;
      RECT 7.230 1.430 9.255 1.590 ;
      RECT 8.500 1.590 8.660 3.580 ;
      RECT 2.245 1.750 2.405 2.640 ;
      RECT 1.150 2.640 3.305 2.800 ;
      RECT 3.305 2.640 3.465 4.260 ;
      RECT 4.805 2.640 5.650 2.800 ;
      RECT 6.850 2.640 7.930 2.800 ;
      RECT 7.930 2.640 8.090 3.580 ;
      RECT 9.595 2.640 10.310 2.800 ;
      RECT 5.140 2.800 5.300 3.580 ;
      RECT 2.795 3.320 2.955 4.480 ;
      RECT 3.815 3.320 3.975 4.480 ;
      RECT 6.380 3.320 6.540 4.480 ;
      RECT 6.890 3.320 7.050 4.480 ;
      RECT 10.010 3.320 10.170 4.480 ;
      RECT 11.050 3.320 11.210 4.480 ;
      RECT 11.800 3.320 11.960 4.640 ;
      RECT 7.230 3.840 9.595 4.000 ;
      RECT 0.755 4.480 11.800 4.640 ;
      RECT 1.310 4.640 1.470 6.155 ;
      RECT 2.330 5.560 2.490 6.155 ;
      RECT 3.440 5.560 3.600 6.155 ;
      RECT 4.550 5.560 4.710 6.155 ;
      RECT 5.570 5.560 5.730 6.155 ;
      RECT 6.680 5.560 6.840 7.100 ;
      RECT 7.740 5.560 7.900 6.155 ;
      RECT 8.375 5.560 8.535 6.155 ;
      RECT 8.915 5.560 9.075 9.900 ;
      RECT 9.470 5.560 9.630 6.155 ;
      RECT 10.070 5.560 10.230 10.600 ;
      RECT 11.375 5.560 11.535 10.600 ;
      RECT 11.950 5.560 12.110 6.155 ;
      RECT 1.820 5.900 1.980 6.680 ;
      RECT 2.840 5.900 3.000 6.840 ;
      RECT 4.040 5.900 4.200 6.680 ;
      RECT 5.060 5.900 5.220 6.840 ;
      RECT 6.080 5.900 6.240 9.900 ;
      RECT 1.285 6.155 1.495 6.445 ;
      RECT 2.305 6.155 2.515 6.445 ;
      RECT 3.415 6.155 3.625 6.445 ;
      RECT 4.525 6.155 4.735 6.445 ;
      RECT 5.545 6.155 5.755 6.445 ;
      RECT 7.715 6.155 7.925 6.445 ;
      RECT 8.350 6.155 8.560 6.445 ;
      RECT 9.445 6.155 9.655 6.445 ;
      RECT 11.925 6.155 12.135 6.445 ;
      RECT 1.130 6.285 1.285 6.840 ;
      RECT 1.285 6.445 1.470 6.840 ;
      RECT 2.330 6.445 2.490 6.500 ;
      RECT 4.550 6.445 4.710 6.500 ;
      RECT 5.570 6.445 5.730 6.500 ;
      RECT 11.950 6.445 12.110 6.500 ;
      RECT 1.820 6.680 2.840 6.840 ;
      RECT 3.490 6.680 3.750 6.840 ;
      RECT 4.040 6.680 5.060 6.840 ;
      RECT 7.600 6.680 8.915 6.840 ;
      RECT 1.820 6.840 1.980 9.900 ;
      RECT 3.540 6.840 3.700 7.520 ;
      RECT 4.040 6.840 4.200 10.940 ;
      RECT 6.630 7.100 6.890 7.260 ;
      RECT 9.075 7.100 9.790 7.260 ;
      RECT 6.680 7.260 6.840 12.000 ;
      RECT 3.490 7.520 3.750 7.680 ;
      RECT 11.535 7.520 12.250 7.680 ;
      RECT 0.925 9.900 3.495 10.060 ;
      RECT 3.495 9.900 3.655 10.940 ;
      RECT 4.580 9.900 6.240 10.060 ;
      RECT 7.130 9.900 9.500 10.060 ;
      RECT 9.500 9.900 9.660 10.600 ;
      RECT 0.925 10.060 1.085 10.940 ;
      RECT 1.980 10.060 2.140 11.620 ;
      RECT 4.580 10.060 4.740 11.620 ;
      RECT 5.630 10.060 5.790 11.620 ;
      RECT 6.630 12.000 6.890 12.160 ;
  END
END dais_nor2_1

END LIBRARY

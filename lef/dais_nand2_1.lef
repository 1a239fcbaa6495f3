# ----------------------------------------------------------------------
# dais_nand2_1.lef  Abstract of dais_nand2_1 written by python3 -m dais.lef
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dais_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dais_nand2_1 0 0 ;
  SIZE 14.400 BY 12.600 ;
  SYMMETRY X Y ;
  SITE dais_site ;
  PIN AL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.440 2.880 11.850 3.140 ;
    END
  END AL
  PIN AH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.060 7.020 7.320 7.180 ;
        RECT 7.110 7.180 7.270 8.900 ;
        RECT 7.270 7.900 7.280 8.060 ;
        RECT 7.060 8.900 7.320 9.060 ;
    END
  END AH
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.020 2.300 5.150 2.460 ;
        RECT 4.720 2.460 4.880 2.600 ;
    END
  END BL
  PIN BH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.430 7.020 6.880 7.180 ;
        RECT 6.720 7.180 6.880 9.390 ;
        RECT 6.160 8.740 6.720 8.900 ;
        RECT 6.125 9.390 6.880 9.550 ;
    END
  END BH
  PIN YL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.305 0.500 10.465 3.920 ;
        RECT 10.465 2.440 10.640 2.600 ;
    END
  END YL
  PIN YH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.990 5.560 11.150 11.620 ;
    END
  END YH
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.415 0.500 0.575 11.420 ;
        RECT 1.435 10.340 1.595 11.420 ;
        RECT 2.455 10.340 2.615 11.580 ;
        RECT 0.415 11.420 2.455 11.580 ;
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
        RECT 4.525 10.340 4.685 12.360 ;
        RECT 6.175 10.340 6.335 12.360 ;
        RECT 7.475 10.340 7.635 12.360 ;
        RECT 8.800 10.340 8.960 12.360 ;
        RECT 11.500 10.340 11.660 12.360 ;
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
        RECT 6.915 0.240 7.075 1.440 ;
        RECT 8.610 0.240 8.770 1.100 ;
        RECT 9.795 0.240 9.955 1.440 ;
        RECT 12.655 0.240 12.815 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.275 0.500 1.305 2.460 ;
      RECT 1.305 0.500 1.435 2.800 ;
      RECT 1.815 0.500 1.975 2.120 ;
      RECT 2.325 0.500 2.485 1.620 ;
      RECT 6.385 0.500 6.545 1.620 ;
      RECT 7.950 0.500 8.110 0.840 ;
      RECT 9.285 0.500 9.445 3.580 ;
      RECT 11.355 0.500 11.515 2.300 ;
      RECT 12.005 0.500 12.165 1.620 ;
      RECT 7.935 0.840 8.110 1.100 ;
      RECT 7.935 1.100 8.095 3.580 ;
      RECT 2.325 1.620 7.425 1.780 ;
      RECT 7.425 1.620 7.585 4.260 ;
      RECT 12.005 1.620 13.165 1.780 ;
      RECT 13.165 1.620 13.325 3.580 ;
      RECT 1.975 1.960 6.405 2.120 ;
      RECT 6.405 1.960 6.565 4.260 ;
      RECT 5.385 2.120 5.545 4.260 ;
      RECT 1.435 2.200 1.465 2.800 ;
      RECT 9.445 2.300 10.005 2.460 ;
      RECT 11.050 2.300 12.275 2.460 ;
      RECT 12.115 2.460 12.275 3.580 ;
      RECT 1.465 2.640 3.855 2.800 ;
      RECT 3.855 2.640 4.015 3.920 ;
      RECT 7.775 2.640 7.935 2.800 ;
      RECT 1.305 2.800 1.465 3.920 ;
      RECT 2.325 2.800 2.485 3.920 ;
      RECT 1.815 3.320 1.975 4.480 ;
      RECT 2.835 3.320 2.995 4.480 ;
      RECT 4.875 3.320 5.035 4.480 ;
      RECT 5.895 3.320 6.055 4.480 ;
      RECT 6.915 3.320 7.075 4.480 ;
      RECT 8.775 3.320 8.935 4.480 ;
      RECT 9.795 3.320 9.955 4.480 ;
      RECT 10.815 3.320 10.975 4.480 ;
      RECT 11.385 3.320 11.545 4.480 ;
      RECT 12.625 3.320 12.785 4.480 ;
      RECT 13.915 3.320 14.075 4.640 ;
      RECT 3.345 4.000 3.505 4.100 ;
      RECT 4.365 4.000 4.525 4.260 ;
      RECT 3.345 4.100 4.365 4.260 ;
      RECT 0.755 4.480 13.915 4.640 ;
      RECT 0.970 4.640 1.130 6.155 ;
      RECT 12.760 4.640 12.920 6.155 ;
      RECT 2.020 4.820 12.580 4.980 ;
      RECT 1.510 5.160 11.850 5.320 ;
      RECT 2.965 5.560 3.125 6.155 ;
      RECT 3.475 5.560 3.635 10.940 ;
      RECT 3.985 5.560 4.145 6.155 ;
      RECT 4.495 5.560 4.655 10.000 ;
      RECT 6.195 5.560 6.355 6.155 ;
      RECT 6.765 5.560 6.925 6.840 ;
      RECT 7.615 5.560 7.775 7.020 ;
      RECT 8.125 5.560 8.300 5.820 ;
      RECT 8.965 5.560 9.125 6.155 ;
      RECT 9.475 5.560 9.635 7.920 ;
      RECT 11.875 5.560 12.035 6.155 ;
      RECT 8.140 5.820 8.300 7.430 ;
      RECT 0.970 6.155 1.400 6.445 ;
      RECT 2.940 6.155 3.150 6.445 ;
      RECT 3.960 6.155 4.170 6.445 ;
      RECT 6.170 6.155 6.380 6.445 ;
      RECT 8.940 6.155 9.150 6.445 ;
      RECT 11.850 6.155 12.060 6.445 ;
      RECT 12.735 6.155 12.945 6.445 ;
      RECT 2.965 6.445 3.125 6.500 ;
      RECT 3.985 6.445 4.145 6.500 ;
      RECT 11.875 6.445 12.035 6.500 ;
      RECT 12.760 6.445 12.920 6.500 ;
      RECT 5.565 6.680 6.765 6.840 ;
      RECT 5.565 6.840 5.725 10.600 ;
      RECT 7.565 7.020 7.825 7.180 ;
      RECT 7.615 7.180 7.775 8.410 ;
      RECT 8.075 7.430 8.335 7.590 ;
      RECT 8.140 7.590 8.300 12.000 ;
      RECT 9.425 7.920 9.685 8.080 ;
      RECT 9.475 8.080 9.635 10.600 ;
      RECT 7.565 8.410 7.825 8.570 ;
      RECT 7.615 8.570 7.775 9.960 ;
      RECT 0.925 9.800 3.475 9.960 ;
      RECT 6.765 9.800 6.925 10.600 ;
      RECT 6.925 9.800 7.615 9.960 ;
      RECT 0.925 9.960 1.085 10.940 ;
      RECT 1.945 9.960 2.105 10.940 ;
      RECT 4.015 10.000 5.195 10.160 ;
      RECT 4.015 10.160 4.175 11.620 ;
      RECT 5.035 10.160 5.195 11.620 ;
      RECT 2.965 10.340 3.125 11.420 ;
      RECT 2.965 11.420 4.015 11.580 ;
      RECT 8.090 12.000 8.350 12.160 ;
  END
END dais_nand2_1

END LIBRARY

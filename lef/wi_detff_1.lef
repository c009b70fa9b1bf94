VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wi_detff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wi_detff_1 0 0 ;
  SIZE 24.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6204 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.995 4.465 2.020 ;
        RECT 4.175 2.180 4.465 2.205 ;
        RECT 4.140 2.020 4.655 2.180 ;
        RECT 4.945 2.020 5.055 2.180 ;
        RECT 4.655 1.995 4.945 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 2.415 6.865 2.440 ;
        RECT 6.575 2.600 6.865 2.625 ;
        RECT 6.575 2.440 7.055 2.600 ;
        RECT 7.055 2.415 7.295 2.625 ;
        RECT 7.295 2.280 7.555 2.440 ;
        RECT 7.345 2.440 7.505 2.600 ;
        RECT 7.295 2.440 7.345 2.625 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 24.365 1.365 24.525 1.995 ;
        RECT 24.335 1.995 24.625 2.205 ;
        RECT 24.335 1.155 24.625 1.365 ;
        RECT 24.365 0.945 24.525 1.155 ;
        RECT 24.335 0.735 24.625 0.945 ;
        RECT 24.365 0.600 24.525 0.735 ;
        RECT 24.365 2.205 24.525 3.140 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 3.020 1.005 3.560 ;
        RECT 1.495 3.020 1.655 3.560 ;
        RECT 4.475 3.020 4.635 3.560 ;
        RECT 6.595 3.020 6.755 3.560 ;
        RECT 7.105 3.020 7.265 3.560 ;
        RECT 9.805 3.020 9.965 3.560 ;
        RECT 11.765 3.020 11.925 3.560 ;
        RECT 13.885 3.020 14.045 3.560 ;
        RECT 15.725 2.680 15.885 3.560 ;
        RECT 17.105 3.020 17.265 3.560 ;
        RECT 19.245 3.020 19.405 3.560 ;
        RECT 20.325 3.020 20.485 3.560 ;
        RECT 23.235 2.680 23.395 3.560 ;
        RECT 0.000 3.560 24.960 4.000 ;
        RECT 23.855 2.340 24.015 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.220 1.005 0.760 ;
        RECT 2.885 0.220 3.045 0.760 ;
        RECT 4.475 0.220 4.635 0.760 ;
        RECT 5.215 0.220 5.375 0.760 ;
        RECT 7.105 0.220 7.265 0.760 ;
        RECT 8.365 0.220 8.525 0.760 ;
        RECT 11.115 0.220 11.275 0.760 ;
        RECT 13.885 0.220 14.045 0.760 ;
        RECT 14.455 0.220 14.615 0.760 ;
        RECT 17.105 0.220 17.265 0.760 ;
        RECT 17.805 0.220 17.965 0.760 ;
        RECT 19.245 0.220 19.405 0.760 ;
        RECT 20.325 0.220 20.485 0.760 ;
        RECT 21.375 0.220 21.535 0.760 ;
        RECT 23.855 0.220 24.015 1.100 ;
        RECT 0.000 -0.220 24.960 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.120 0.400 2.330 0.830 ;
      RECT 3.400 0.400 3.610 0.830 ;
      RECT 3.910 0.400 4.120 0.830 ;
      RECT 5.980 0.400 6.190 0.830 ;
      RECT 9.780 0.400 9.990 0.830 ;
      RECT 10.350 0.400 10.560 0.830 ;
      RECT 12.560 0.400 12.770 0.830 ;
      RECT 16.290 0.400 16.500 0.830 ;
      RECT 19.760 0.400 19.970 0.830 ;
      RECT 20.840 0.400 21.050 0.830 ;
      RECT 22.615 0.705 22.775 1.060 ;
      RECT 22.550 0.495 22.840 0.705 ;
      RECT 2.450 1.040 2.740 1.360 ;
      RECT 3.105 1.040 3.395 1.360 ;
      RECT 4.125 1.040 4.415 1.360 ;
      RECT 4.780 1.040 5.070 1.360 ;
      RECT 10.025 1.040 10.315 1.360 ;
      RECT 10.680 1.040 10.970 1.360 ;
      RECT 14.105 1.040 14.395 1.360 ;
      RECT 19.975 1.040 20.265 1.360 ;
      RECT 20.545 1.040 20.835 1.360 ;
      RECT 14.635 1.450 14.925 1.770 ;
      RECT 22.765 1.450 23.055 1.770 ;
      RECT 5.520 1.900 5.810 2.220 ;
      RECT 18.155 1.900 18.445 2.220 ;
      RECT 9.385 1.960 11.765 2.120 ;
      RECT 11.700 2.415 11.990 2.625 ;
      RECT 11.765 0.500 11.925 2.415 ;
      RECT 16.670 2.320 16.960 2.640 ;
      RECT 18.810 2.320 19.100 2.640 ;
      RECT 9.370 2.360 9.660 2.680 ;
      RECT 13.575 2.360 13.865 2.680 ;
      RECT 8.365 1.900 8.985 2.060 ;
      RECT 8.365 2.060 8.525 2.960 ;
      RECT 8.985 1.715 9.145 2.060 ;
      RECT 8.920 1.505 9.210 1.715 ;
      RECT 8.985 0.500 9.145 1.505 ;
      RECT 13.600 1.910 13.760 1.960 ;
      RECT 13.600 2.120 13.760 2.170 ;
      RECT 13.600 1.960 15.105 2.120 ;
      RECT 15.105 0.700 15.265 2.960 ;
      RECT 15.265 1.960 16.135 2.120 ;
      RECT 18.505 0.500 18.665 1.540 ;
      RECT 17.805 1.540 21.630 1.700 ;
      RECT 21.630 1.490 21.790 1.750 ;
      RECT 17.805 1.700 17.965 2.960 ;
      RECT 23.235 0.800 23.395 1.600 ;
      RECT 23.235 1.600 24.025 1.760 ;
      RECT 24.025 1.550 24.185 1.810 ;
      RECT 21.995 0.700 22.155 2.020 ;
      RECT 21.375 2.585 21.535 2.960 ;
      RECT 21.310 2.375 21.600 2.585 ;
      RECT 21.375 2.180 21.535 2.375 ;
      RECT 22.615 2.180 22.775 3.120 ;
      RECT 21.375 2.020 23.235 2.180 ;
      RECT 23.235 1.760 23.395 2.180 ;
      RECT 10.310 2.945 10.600 3.155 ;
      RECT 10.375 2.360 10.535 2.945 ;
      RECT 19.720 2.945 20.010 3.155 ;
      RECT 19.785 2.360 19.945 2.945 ;
      RECT 21.930 2.945 22.220 3.155 ;
      RECT 21.995 2.360 22.155 2.945 ;
      RECT 14.430 2.835 14.640 3.265 ;
      RECT 20.840 2.835 21.050 3.265 ;
      RECT 0.255 1.305 0.415 3.280 ;
      RECT 0.190 1.095 0.480 1.305 ;
      RECT 0.255 0.500 0.415 1.095 ;
      RECT 0.595 2.410 0.755 2.460 ;
      RECT 0.595 2.620 0.755 2.670 ;
      RECT 2.145 2.620 2.305 3.280 ;
      RECT 0.595 2.460 5.795 2.620 ;
      RECT 1.495 0.800 1.655 2.460 ;
      RECT 2.885 3.265 3.045 3.280 ;
      RECT 2.860 2.835 3.070 3.265 ;
      RECT 5.215 3.265 5.375 3.280 ;
      RECT 5.190 2.835 5.400 3.265 ;
      RECT 1.860 1.510 2.020 1.560 ;
      RECT 1.860 1.720 2.020 1.770 ;
      RECT 6.005 1.720 6.165 3.280 ;
      RECT 1.860 1.560 6.595 1.720 ;
      RECT 6.595 0.800 6.755 1.720 ;
      RECT 7.735 0.620 7.895 1.120 ;
      RECT 7.735 1.120 8.620 1.280 ;
      RECT 8.620 1.070 8.780 1.330 ;
      RECT 7.735 1.280 7.895 3.280 ;
      RECT 6.345 1.900 7.735 2.060 ;
      RECT 8.985 3.265 9.145 3.280 ;
      RECT 8.960 2.835 9.170 3.265 ;
      RECT 12.585 3.265 12.745 3.280 ;
      RECT 12.560 2.835 12.770 3.265 ;
      RECT 12.165 1.820 13.235 1.980 ;
      RECT 13.235 0.500 13.395 3.280 ;
      RECT 15.725 0.800 15.885 1.620 ;
      RECT 15.725 1.620 16.250 1.780 ;
      RECT 16.315 1.780 16.475 3.280 ;
      RECT 16.250 1.505 16.540 1.715 ;
      RECT 16.250 1.715 16.475 1.780 ;
      RECT 18.505 3.265 18.665 3.280 ;
      RECT 18.480 2.835 18.690 3.265 ;
    LAYER Metal2 ;
      RECT 2.080 0.500 3.650 0.700 ;
      RECT 3.870 0.500 6.230 0.700 ;
      RECT 9.740 0.500 12.810 0.700 ;
      RECT 16.250 0.500 20.010 0.700 ;
      RECT 20.800 0.500 22.840 0.700 ;
      RECT 0.190 1.100 2.740 1.300 ;
      RECT 3.105 1.100 20.835 1.300 ;
      RECT 8.920 1.510 14.925 1.710 ;
      RECT 16.250 1.510 23.055 1.710 ;
      RECT 5.520 1.960 18.445 2.160 ;
      RECT 16.670 2.380 21.600 2.580 ;
      RECT 9.370 2.420 13.865 2.620 ;
      RECT 2.820 2.950 5.440 3.150 ;
      RECT 8.920 2.950 10.600 3.150 ;
      RECT 12.520 2.950 14.680 3.150 ;
      RECT 18.440 2.950 20.010 3.150 ;
      RECT 20.800 2.950 22.220 3.150 ;
  END
END wi_detff_1

END LIBRARY

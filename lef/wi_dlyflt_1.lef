VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wi_dlyflt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wi_dlyflt_1 0 0 ;
  SIZE 10.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1118 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.600 ;
        RECT 0.335 1.760 0.625 1.785 ;
        RECT 0.335 1.600 0.815 1.760 ;
        RECT 0.815 1.575 1.105 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.495 1.995 8.785 2.020 ;
        RECT 8.975 1.995 9.265 2.020 ;
        RECT 8.495 2.180 8.785 2.205 ;
        RECT 8.975 2.180 9.265 2.205 ;
        RECT 8.420 2.020 9.530 2.180 ;
        RECT 9.530 0.945 9.690 3.140 ;
        RECT 9.455 0.735 9.745 0.945 ;
        RECT 9.530 0.600 9.690 0.735 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 3.020 1.090 3.560 ;
        RECT 2.010 3.020 2.170 3.560 ;
        RECT 3.240 3.020 3.400 3.560 ;
        RECT 4.470 3.020 4.630 3.560 ;
        RECT 5.700 3.020 5.860 3.560 ;
        RECT 6.900 2.680 7.060 3.560 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 8.990 3.020 9.150 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 0.220 1.090 0.760 ;
        RECT 2.010 0.220 2.170 0.760 ;
        RECT 3.240 0.220 3.400 0.760 ;
        RECT 4.470 0.220 4.630 0.760 ;
        RECT 5.700 0.220 5.860 0.760 ;
        RECT 6.900 0.220 7.060 0.760 ;
        RECT 8.990 0.220 9.150 0.760 ;
        RECT 0.000 -0.220 10.080 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.390 0.620 0.550 1.180 ;
      RECT 0.390 1.180 1.130 1.340 ;
      RECT 1.130 1.130 1.290 1.390 ;
      RECT 2.670 0.500 2.830 1.180 ;
      RECT 2.670 1.180 3.560 1.340 ;
      RECT 3.560 1.130 3.720 1.390 ;
      RECT 3.900 0.500 4.060 1.180 ;
      RECT 3.900 1.180 4.790 1.340 ;
      RECT 4.790 1.130 4.950 1.390 ;
      RECT 5.130 0.500 5.290 1.180 ;
      RECT 5.130 1.180 6.020 1.340 ;
      RECT 6.020 1.130 6.180 1.390 ;
      RECT 6.360 0.500 6.520 1.180 ;
      RECT 6.360 1.180 7.610 1.340 ;
      RECT 7.610 1.130 7.770 1.390 ;
      RECT 1.630 1.600 7.365 1.760 ;
      RECT 1.470 0.760 1.630 3.120 ;
      RECT 0.390 2.020 1.130 2.180 ;
      RECT 1.130 1.970 1.290 2.230 ;
      RECT 0.390 2.180 0.550 3.140 ;
      RECT 2.670 2.020 3.560 2.180 ;
      RECT 3.560 1.970 3.720 2.230 ;
      RECT 2.670 2.180 2.830 3.280 ;
      RECT 3.900 2.020 4.790 2.180 ;
      RECT 4.790 1.970 4.950 2.230 ;
      RECT 3.900 2.180 4.060 3.280 ;
      RECT 5.130 2.020 6.020 2.180 ;
      RECT 6.020 1.970 6.180 2.230 ;
      RECT 5.130 2.180 5.290 3.280 ;
      RECT 6.360 2.020 7.610 2.180 ;
      RECT 7.610 1.970 7.770 2.230 ;
      RECT 6.360 2.180 6.520 3.280 ;
      RECT 7.950 0.500 8.110 1.600 ;
      RECT 7.950 1.600 9.190 1.760 ;
      RECT 9.190 1.550 9.350 1.810 ;
      RECT 7.950 1.760 8.110 3.280 ;
  END
END wi_dlyflt_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wi_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wi_maj3_1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3952 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.995 2.545 2.020 ;
        RECT 2.255 2.180 2.545 2.205 ;
        RECT 0.475 2.020 2.735 2.180 ;
        RECT 3.025 2.020 3.220 2.180 ;
        RECT 2.735 1.995 3.025 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3952 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.600 ;
        RECT 0.815 1.760 1.105 1.785 ;
        RECT 0.815 1.600 1.775 1.760 ;
        RECT 2.065 1.600 2.565 1.760 ;
        RECT 1.775 1.575 2.065 1.785 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1976 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.630 1.130 1.790 1.180 ;
        RECT 1.790 1.155 2.065 1.180 ;
        RECT 1.790 1.340 2.065 1.365 ;
        RECT 1.630 1.340 1.790 1.390 ;
        RECT 1.630 1.180 2.295 1.340 ;
        RECT 2.505 1.180 2.515 1.340 ;
        RECT 2.295 1.115 2.505 1.405 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 0.735 3.890 0.945 ;
        RECT 3.695 2.835 3.890 3.045 ;
        RECT 3.890 0.600 4.050 3.140 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 3.020 0.940 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 3.350 3.020 3.510 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.220 0.940 0.760 ;
        RECT 3.350 0.220 3.510 0.760 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.270 0.760 0.430 1.180 ;
      RECT 0.270 1.180 1.290 1.340 ;
      RECT 1.290 0.760 1.450 1.340 ;
      RECT 0.270 2.360 0.430 2.440 ;
      RECT 0.270 2.600 0.430 2.960 ;
      RECT 1.290 2.360 1.450 2.960 ;
      RECT 0.270 2.440 1.290 2.600 ;
      RECT 1.900 0.920 2.160 0.970 ;
      RECT 1.950 2.360 2.110 2.440 ;
      RECT 2.710 0.760 2.870 1.340 ;
      RECT 1.900 0.810 2.710 0.920 ;
      RECT 1.950 0.760 2.710 0.810 ;
      RECT 2.110 2.440 3.550 2.600 ;
      RECT 1.950 2.440 2.110 2.960 ;
      RECT 3.550 1.340 3.710 2.600 ;
      RECT 2.870 1.180 3.710 1.340 ;
  END
END wi_maj3_1

END LIBRARY

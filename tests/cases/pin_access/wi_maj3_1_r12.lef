VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wi_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wi_maj3_1 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 2.020 0.695 2.180 ;
        RECT 0.985 2.020 1.175 2.180 ;
        RECT 0.695 1.995 0.985 2.205 ;
        RECT 2.290 2.020 2.490 2.180 ;
        RECT 2.780 2.020 2.960 2.180 ;
        RECT 2.490 1.995 2.780 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 1.600 0.895 1.760 ;
        RECT 0.895 1.575 1.185 1.785 ;
        RECT 2.280 1.575 2.515 1.785 ;
        RECT 2.120 1.550 2.280 1.810 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.440 1.550 1.600 2.180 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.310 0.760 3.470 2.960 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 3.020 0.920 3.560 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 2.800 2.680 2.960 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 0.220 0.920 0.760 ;
        RECT 2.800 0.220 2.960 0.760 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.250 0.760 0.410 1.180 ;
      RECT 0.250 1.180 1.270 1.340 ;
      RECT 1.270 0.760 1.430 1.340 ;
      RECT 0.250 2.360 0.410 2.440 ;
      RECT 0.250 2.600 0.410 2.960 ;
      RECT 1.270 2.360 1.430 2.960 ;
      RECT 0.250 2.440 1.270 2.600 ;
      RECT 1.780 0.760 1.940 1.180 ;
      RECT 1.780 1.180 2.970 1.340 ;
      RECT 2.970 1.130 3.130 1.390 ;
      RECT 1.780 1.340 1.940 2.960 ;
    LAYER Metal2 ;
      RECT 0.895 1.580 2.515 1.780 ;
      RECT 0.695 2.000 2.780 2.200 ;
  END
END wi_maj3_1

END LIBRARY

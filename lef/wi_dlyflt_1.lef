VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wi_dlyflt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wi_dlyflt_1 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.600 ;
        RECT 1.295 1.575 1.585 1.600 ;
        RECT 0.335 1.760 0.625 1.785 ;
        RECT 1.295 1.760 1.585 1.785 ;
        RECT 0.335 1.600 1.775 1.760 ;
        RECT 2.065 1.600 5.650 1.760 ;
        RECT 1.775 1.575 2.065 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.995 6.865 2.020 ;
        RECT 6.575 2.180 6.865 2.205 ;
        RECT 6.575 2.020 7.535 2.180 ;
        RECT 7.535 1.995 7.815 2.205 ;
        RECT 7.535 1.155 7.815 1.365 ;
        RECT 7.815 0.600 7.975 3.140 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 3.020 0.375 3.560 ;
        RECT 1.465 3.020 1.625 3.560 ;
        RECT 2.715 3.020 2.875 3.560 ;
        RECT 3.965 3.020 4.125 3.560 ;
        RECT 5.185 2.680 5.345 3.560 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 7.275 3.020 7.435 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.220 0.375 0.760 ;
        RECT 1.465 0.220 1.625 0.760 ;
        RECT 2.715 0.220 2.875 0.760 ;
        RECT 3.965 0.220 4.125 0.760 ;
        RECT 5.185 0.220 5.345 0.760 ;
        RECT 7.275 0.220 7.435 0.760 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 0.500 1.055 1.180 ;
      RECT 0.895 1.180 1.805 1.340 ;
      RECT 1.805 1.130 1.965 1.390 ;
      RECT 2.145 0.500 2.305 1.180 ;
      RECT 2.145 1.180 3.055 1.340 ;
      RECT 3.055 1.130 3.215 1.390 ;
      RECT 3.395 0.500 3.555 1.180 ;
      RECT 3.395 1.180 4.305 1.340 ;
      RECT 4.305 1.130 4.465 1.390 ;
      RECT 4.645 0.500 4.805 1.180 ;
      RECT 4.645 1.180 5.895 1.340 ;
      RECT 5.895 1.130 6.055 1.390 ;
      RECT 0.895 2.020 1.805 2.180 ;
      RECT 1.805 1.970 1.965 2.230 ;
      RECT 0.895 2.180 1.055 3.280 ;
      RECT 2.145 2.020 3.055 2.180 ;
      RECT 3.055 1.970 3.215 2.230 ;
      RECT 2.145 2.180 2.305 3.280 ;
      RECT 3.395 2.020 4.305 2.180 ;
      RECT 4.305 1.970 4.465 2.230 ;
      RECT 3.395 2.180 3.555 3.280 ;
      RECT 4.645 2.020 5.895 2.180 ;
      RECT 5.895 1.970 6.055 2.230 ;
      RECT 4.645 2.180 4.805 3.280 ;
      RECT 6.235 0.500 6.395 1.600 ;
      RECT 6.235 1.600 7.475 1.760 ;
      RECT 7.475 1.550 7.635 1.810 ;
      RECT 6.235 1.760 6.395 3.280 ;
  END
END wi_dlyflt_1

END LIBRARY

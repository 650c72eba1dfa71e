VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_ha_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_ha_1 0 0 ;
  SIZE 18.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.770 1.250 9.395 2.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.575 0.795 10.200 2.120 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.795 1.520 2.120 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.250 0.715 2.575 ;
    END
  END B_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.700 1.250 2.065 2.120 ;
        RECT 2.065 0.640 2.325 3.185 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.965 0.640 8.225 3.185 ;
        RECT 8.225 1.250 8.590 2.120 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.155 0.640 17.415 3.185 ;
        RECT 17.415 1.250 17.780 2.120 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.380 1.250 10.745 2.120 ;
        RECT 10.745 0.640 11.005 3.185 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.240 4.000 ;
        RECT 2.575 2.585 2.835 3.560 ;
        RECT 7.455 2.585 7.715 3.560 ;
        RECT 11.255 2.585 11.515 3.560 ;
        RECT 16.645 2.585 16.905 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
        RECT 2.575 0.220 2.835 0.900 ;
        RECT 7.455 0.220 7.715 0.900 ;
        RECT 11.255 0.220 11.515 0.900 ;
        RECT 16.645 0.220 16.905 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.575 1.585 2.835 1.795 ;
      RECT 2.575 1.795 2.835 1.845 ;
      RECT 2.835 1.635 3.375 1.795 ;
      RECT 3.115 1.795 3.375 2.425 ;
      RECT 3.115 2.425 4.505 2.585 ;
      RECT 3.115 2.585 3.375 3.195 ;
      RECT 3.555 0.400 3.815 2.245 ;
      RECT 3.995 0.440 6.035 0.600 ;
      RECT 3.995 0.600 4.255 1.130 ;
      RECT 4.505 0.895 4.765 2.635 ;
      RECT 5.015 0.895 5.275 2.985 ;
      RECT 5.525 0.895 5.785 2.030 ;
      RECT 5.525 2.030 6.915 2.190 ;
      RECT 5.525 2.190 5.785 2.240 ;
      RECT 6.035 0.440 6.295 1.130 ;
      RECT 6.475 0.400 6.735 1.850 ;
      RECT 6.735 0.425 6.765 0.635 ;
      RECT 6.915 1.635 7.455 1.795 ;
      RECT 6.915 1.795 7.175 3.195 ;
      RECT 7.455 1.585 7.715 1.845 ;
      RECT 11.255 1.585 11.515 1.795 ;
      RECT 11.255 1.795 11.515 1.845 ;
      RECT 11.515 1.635 12.055 1.795 ;
      RECT 11.795 1.795 12.055 2.425 ;
      RECT 11.795 2.425 12.055 3.195 ;
      RECT 12.055 2.425 14.715 2.585 ;
      RECT 12.220 0.425 12.510 0.635 ;
      RECT 12.235 0.400 12.495 0.425 ;
      RECT 12.235 0.635 12.495 2.245 ;
      RECT 12.675 0.895 12.935 1.905 ;
      RECT 13.185 0.440 16.105 0.600 ;
      RECT 13.185 0.600 13.445 2.240 ;
      RECT 13.695 0.795 13.955 1.245 ;
      RECT 14.205 0.795 14.465 1.245 ;
      RECT 14.715 0.895 14.975 2.585 ;
      RECT 15.225 0.895 15.485 2.985 ;
      RECT 15.665 0.780 15.925 2.575 ;
      RECT 16.105 0.440 16.365 1.635 ;
      RECT 16.105 1.635 16.645 1.795 ;
      RECT 16.105 1.795 16.365 3.195 ;
      RECT 16.645 1.585 16.905 1.845 ;
    LAYER Via1 ;
      RECT 0.305 2.335 0.495 2.525 ;
      RECT 1.110 0.845 1.300 1.035 ;
      RECT 3.590 1.665 3.780 1.855 ;
      RECT 4.030 0.845 4.220 1.035 ;
      RECT 5.050 2.745 5.240 2.935 ;
      RECT 6.525 0.435 6.715 0.625 ;
      RECT 8.985 2.745 9.175 2.935 ;
      RECT 9.790 0.845 9.980 1.035 ;
      RECT 12.270 0.435 12.460 0.625 ;
      RECT 12.710 1.665 12.900 1.855 ;
      RECT 13.730 0.845 13.920 1.035 ;
      RECT 14.240 0.845 14.430 1.035 ;
      RECT 15.260 2.745 15.450 2.935 ;
      RECT 15.700 2.335 15.890 2.525 ;
    LAYER Metal2 ;
      RECT 0.255 2.330 15.940 2.530 ;
      RECT 1.060 0.430 14.480 0.630 ;
      RECT 1.060 0.840 1.350 1.040 ;
      RECT 1.105 0.630 1.305 0.840 ;
      RECT 3.540 1.660 3.830 1.860 ;
      RECT 3.585 1.860 3.785 2.330 ;
      RECT 3.980 0.840 13.970 1.040 ;
      RECT 5.000 2.740 15.500 2.940 ;
      RECT 12.660 1.660 12.950 1.860 ;
      RECT 12.705 1.860 12.905 2.330 ;
      RECT 14.190 0.840 14.480 1.040 ;
      RECT 14.235 0.630 14.435 0.840 ;
  END
END cpl_ha_1

END LIBRARY

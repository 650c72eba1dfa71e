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
        RECT 8.870 1.250 9.495 2.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.675 0.795 10.300 2.120 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 0.795 1.560 2.120 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 1.250 0.755 2.575 ;
    END
  END B_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.740 1.250 2.105 2.120 ;
        RECT 2.105 0.585 2.365 3.275 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.065 0.585 8.325 3.275 ;
        RECT 8.325 1.250 8.690 2.120 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.315 0.520 17.575 3.205 ;
        RECT 17.575 1.250 17.940 2.120 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.480 1.250 10.845 2.120 ;
        RECT 10.845 0.520 11.105 3.205 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.240 4.000 ;
        RECT 2.615 2.675 2.875 3.560 ;
        RECT 7.555 2.675 7.815 3.560 ;
        RECT 11.355 2.605 11.615 3.560 ;
        RECT 16.805 2.605 17.065 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
        RECT 2.615 0.220 2.875 0.845 ;
        RECT 7.555 0.220 7.815 0.845 ;
        RECT 11.355 0.220 11.615 1.120 ;
        RECT 16.805 0.220 17.065 1.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.615 1.560 2.875 1.770 ;
      RECT 2.615 1.770 2.875 1.820 ;
      RECT 2.875 1.610 3.445 1.770 ;
      RECT 3.185 1.770 3.445 2.400 ;
      RECT 3.185 2.400 4.575 2.560 ;
      RECT 3.185 2.560 3.445 3.220 ;
      RECT 3.625 0.400 3.885 2.220 ;
      RECT 4.065 0.440 6.105 0.600 ;
      RECT 4.065 0.600 4.325 1.115 ;
      RECT 4.575 0.880 4.835 2.610 ;
      RECT 5.085 0.880 5.345 2.985 ;
      RECT 5.595 0.880 5.855 2.005 ;
      RECT 5.595 2.005 6.985 2.165 ;
      RECT 5.595 2.165 5.855 2.215 ;
      RECT 6.105 0.440 6.365 1.115 ;
      RECT 6.545 0.400 6.805 1.825 ;
      RECT 6.805 0.425 6.835 0.635 ;
      RECT 6.985 1.610 7.555 1.770 ;
      RECT 6.985 1.770 7.245 3.220 ;
      RECT 7.555 1.560 7.815 1.820 ;
      RECT 11.355 1.565 11.615 1.775 ;
      RECT 11.355 1.775 11.615 1.825 ;
      RECT 11.615 1.615 12.185 1.775 ;
      RECT 11.925 1.775 12.185 2.405 ;
      RECT 11.925 2.405 12.185 3.185 ;
      RECT 12.185 2.405 14.845 2.565 ;
      RECT 12.350 0.425 12.640 0.635 ;
      RECT 12.365 0.400 12.625 0.425 ;
      RECT 12.365 0.635 12.625 2.225 ;
      RECT 12.805 0.885 13.065 1.905 ;
      RECT 13.315 0.440 16.235 0.600 ;
      RECT 13.315 0.600 13.575 2.220 ;
      RECT 13.825 0.795 14.085 1.235 ;
      RECT 14.335 0.795 14.595 1.235 ;
      RECT 14.845 0.885 15.105 2.565 ;
      RECT 15.355 0.885 15.615 2.985 ;
      RECT 15.795 0.780 16.055 2.575 ;
      RECT 16.235 0.440 16.495 1.615 ;
      RECT 16.235 1.615 16.805 1.775 ;
      RECT 16.235 1.775 16.495 3.185 ;
      RECT 16.805 1.565 17.065 1.825 ;
    LAYER Via1 ;
      RECT 0.345 2.335 0.535 2.525 ;
      RECT 1.150 0.845 1.340 1.035 ;
      RECT 3.660 1.665 3.850 1.855 ;
      RECT 4.100 0.845 4.290 1.035 ;
      RECT 5.120 2.745 5.310 2.935 ;
      RECT 6.595 0.435 6.785 0.625 ;
      RECT 9.085 2.745 9.275 2.935 ;
      RECT 9.890 0.845 10.080 1.035 ;
      RECT 12.400 0.435 12.590 0.625 ;
      RECT 12.840 1.665 13.030 1.855 ;
      RECT 13.860 0.845 14.050 1.035 ;
      RECT 14.370 0.845 14.560 1.035 ;
      RECT 15.390 2.745 15.580 2.935 ;
      RECT 15.830 2.335 16.020 2.525 ;
    LAYER Metal2 ;
      RECT 0.295 2.330 16.070 2.530 ;
      RECT 1.100 0.430 14.610 0.630 ;
      RECT 1.100 0.840 1.390 1.040 ;
      RECT 1.145 0.630 1.345 0.840 ;
      RECT 3.610 1.660 3.900 1.860 ;
      RECT 3.655 1.860 3.855 2.330 ;
      RECT 4.050 0.840 14.100 1.040 ;
      RECT 5.070 2.740 15.630 2.940 ;
      RECT 12.790 1.660 13.080 1.860 ;
      RECT 12.835 1.860 13.035 2.330 ;
      RECT 14.320 0.840 14.610 1.040 ;
      RECT 14.365 0.630 14.565 0.840 ;
  END
END cpl_ha_1

END LIBRARY

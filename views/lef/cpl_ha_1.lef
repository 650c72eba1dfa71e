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
        RECT 8.830 1.250 9.455 2.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.635 0.795 10.260 2.120 ;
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
        RECT 2.065 0.585 2.325 3.275 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.025 0.585 8.285 3.275 ;
        RECT 8.285 1.250 8.650 2.120 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.275 0.520 17.535 3.205 ;
        RECT 17.535 1.250 17.900 2.120 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.440 1.250 10.805 2.120 ;
        RECT 10.805 0.520 11.065 3.205 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.240 4.000 ;
        RECT 2.575 2.675 2.835 3.560 ;
        RECT 7.515 2.675 7.775 3.560 ;
        RECT 11.315 2.605 11.575 3.560 ;
        RECT 16.765 2.605 17.025 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
        RECT 2.575 0.220 2.835 0.845 ;
        RECT 7.515 0.220 7.775 0.845 ;
        RECT 11.315 0.220 11.575 1.120 ;
        RECT 16.765 0.220 17.025 1.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.575 1.560 2.835 1.770 ;
      RECT 2.575 1.770 2.835 1.820 ;
      RECT 2.835 1.610 3.405 1.770 ;
      RECT 3.145 1.770 3.405 2.400 ;
      RECT 3.145 2.400 4.535 2.560 ;
      RECT 3.145 2.560 3.405 3.220 ;
      RECT 3.585 0.400 3.845 2.220 ;
      RECT 4.025 0.440 6.065 0.600 ;
      RECT 4.025 0.600 4.285 1.115 ;
      RECT 4.535 0.880 4.795 2.610 ;
      RECT 5.045 0.880 5.305 2.985 ;
      RECT 5.555 0.880 5.815 2.005 ;
      RECT 5.555 2.005 6.945 2.165 ;
      RECT 5.555 2.165 5.815 2.215 ;
      RECT 6.065 0.440 6.325 1.115 ;
      RECT 6.505 0.400 6.765 1.825 ;
      RECT 6.765 0.425 6.795 0.635 ;
      RECT 6.945 1.610 7.515 1.770 ;
      RECT 6.945 1.770 7.205 3.220 ;
      RECT 7.515 1.560 7.775 1.820 ;
      RECT 11.315 1.565 11.575 1.775 ;
      RECT 11.315 1.775 11.575 1.825 ;
      RECT 11.575 1.615 12.145 1.775 ;
      RECT 11.885 1.775 12.145 2.405 ;
      RECT 11.885 2.405 12.145 3.185 ;
      RECT 12.145 2.405 14.805 2.565 ;
      RECT 12.310 0.425 12.600 0.635 ;
      RECT 12.325 0.400 12.585 0.425 ;
      RECT 12.325 0.635 12.585 2.225 ;
      RECT 12.765 0.885 13.025 1.905 ;
      RECT 13.275 0.440 16.195 0.600 ;
      RECT 13.275 0.600 13.535 2.220 ;
      RECT 13.785 0.795 14.045 1.235 ;
      RECT 14.295 0.795 14.555 1.235 ;
      RECT 14.805 0.885 15.065 2.565 ;
      RECT 15.315 0.885 15.575 2.985 ;
      RECT 15.755 0.780 16.015 2.575 ;
      RECT 16.195 0.440 16.455 1.615 ;
      RECT 16.195 1.615 16.765 1.775 ;
      RECT 16.195 1.775 16.455 3.185 ;
      RECT 16.765 1.565 17.025 1.825 ;
    LAYER Via1 ;
      RECT 0.305 2.335 0.495 2.525 ;
      RECT 1.110 0.845 1.300 1.035 ;
      RECT 3.620 1.665 3.810 1.855 ;
      RECT 4.060 0.845 4.250 1.035 ;
      RECT 5.080 2.745 5.270 2.935 ;
      RECT 6.555 0.435 6.745 0.625 ;
      RECT 9.045 2.745 9.235 2.935 ;
      RECT 9.850 0.845 10.040 1.035 ;
      RECT 12.360 0.435 12.550 0.625 ;
      RECT 12.800 1.665 12.990 1.855 ;
      RECT 13.820 0.845 14.010 1.035 ;
      RECT 14.330 0.845 14.520 1.035 ;
      RECT 15.350 2.745 15.540 2.935 ;
      RECT 15.790 2.335 15.980 2.525 ;
    LAYER Metal2 ;
      RECT 0.255 2.330 16.030 2.530 ;
      RECT 1.060 0.430 14.570 0.630 ;
      RECT 1.060 0.840 1.350 1.040 ;
      RECT 1.105 0.630 1.305 0.840 ;
      RECT 3.570 1.660 3.860 1.860 ;
      RECT 3.615 1.860 3.815 2.330 ;
      RECT 4.010 0.840 14.060 1.040 ;
      RECT 5.030 2.740 15.590 2.940 ;
      RECT 12.750 1.660 13.040 1.860 ;
      RECT 12.795 1.860 12.995 2.330 ;
      RECT 14.280 0.840 14.570 1.040 ;
      RECT 14.325 0.630 14.525 0.840 ;
  END
END cpl_ha_1

END LIBRARY

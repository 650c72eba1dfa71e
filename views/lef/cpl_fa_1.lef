VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_fa_1 0 0 ;
  SIZE 26.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.360 1.250 8.985 2.575 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.165 0.795 9.790 2.120 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 1.250 1.560 2.575 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.795 0.755 2.120 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.550 1.250 18.175 2.575 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.355 0.795 18.980 2.120 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.425 0.550 25.685 3.210 ;
        RECT 25.685 1.250 26.050 2.120 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.160 1.250 19.525 2.120 ;
        RECT 19.525 0.550 19.785 3.210 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.745 0.595 17.005 3.155 ;
        RECT 17.005 1.250 17.370 2.120 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.970 1.250 10.335 2.120 ;
        RECT 10.335 0.595 10.595 3.155 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 26.400 4.000 ;
        RECT 2.480 2.210 2.740 3.560 ;
        RECT 7.360 2.210 7.620 3.560 ;
        RECT 10.845 2.555 11.105 3.560 ;
        RECT 16.235 2.555 16.495 3.560 ;
        RECT 20.035 2.270 20.295 3.560 ;
        RECT 24.915 2.270 25.175 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 26.400 0.220 ;
        RECT 2.480 0.220 2.740 1.225 ;
        RECT 7.360 0.220 7.620 1.225 ;
        RECT 10.845 0.220 11.105 1.195 ;
        RECT 16.235 0.220 16.495 1.195 ;
        RECT 20.035 0.220 20.295 1.150 ;
        RECT 24.915 0.220 25.175 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.955 0.425 2.245 0.635 ;
      RECT 1.970 0.635 2.230 3.150 ;
      RECT 2.480 1.540 2.740 1.750 ;
      RECT 2.480 1.750 2.740 1.800 ;
      RECT 2.740 1.590 3.280 1.750 ;
      RECT 3.020 1.750 3.280 2.380 ;
      RECT 3.020 2.380 4.410 2.540 ;
      RECT 3.020 2.540 3.280 3.225 ;
      RECT 3.460 0.400 3.720 2.200 ;
      RECT 3.900 0.440 5.940 0.600 ;
      RECT 3.900 0.600 4.160 1.105 ;
      RECT 4.410 0.870 4.670 2.590 ;
      RECT 4.920 0.870 5.180 2.590 ;
      RECT 5.430 0.870 5.690 1.985 ;
      RECT 5.430 1.985 6.820 2.145 ;
      RECT 5.430 2.145 5.690 2.195 ;
      RECT 5.940 0.440 6.200 1.105 ;
      RECT 6.380 0.400 6.640 1.805 ;
      RECT 6.820 1.590 7.360 1.750 ;
      RECT 6.820 1.750 7.080 3.225 ;
      RECT 7.360 1.540 7.620 1.800 ;
      RECT 7.855 3.145 8.145 3.355 ;
      RECT 7.870 0.625 8.130 3.145 ;
      RECT 10.845 1.720 11.105 1.930 ;
      RECT 10.845 1.930 11.105 1.980 ;
      RECT 11.105 1.770 11.645 1.930 ;
      RECT 11.385 1.930 11.645 2.560 ;
      RECT 11.385 2.560 11.645 3.180 ;
      RECT 11.645 2.560 14.305 2.720 ;
      RECT 11.795 0.425 11.825 0.635 ;
      RECT 11.825 0.400 12.085 2.380 ;
      RECT 12.265 0.790 12.525 1.390 ;
      RECT 12.775 0.440 15.695 0.600 ;
      RECT 12.775 0.600 13.035 2.375 ;
      RECT 13.285 0.790 13.545 1.495 ;
      RECT 13.795 0.790 14.055 1.905 ;
      RECT 14.305 0.790 14.565 2.720 ;
      RECT 14.815 0.790 15.075 2.575 ;
      RECT 15.225 3.145 15.515 3.355 ;
      RECT 15.255 0.780 15.515 3.145 ;
      RECT 15.695 0.440 15.955 1.770 ;
      RECT 15.695 1.770 16.235 1.930 ;
      RECT 15.695 1.930 15.955 3.180 ;
      RECT 16.235 1.720 16.495 1.980 ;
      RECT 20.035 1.355 20.295 1.565 ;
      RECT 20.035 1.565 20.295 1.615 ;
      RECT 20.295 1.405 20.835 1.565 ;
      RECT 20.575 1.565 20.835 2.195 ;
      RECT 20.575 2.195 21.965 2.355 ;
      RECT 20.575 2.355 20.835 3.185 ;
      RECT 21.015 0.400 21.275 2.015 ;
      RECT 21.455 0.425 21.745 0.600 ;
      RECT 21.455 0.600 21.745 0.635 ;
      RECT 21.455 0.635 21.715 1.015 ;
      RECT 21.745 0.440 23.495 0.600 ;
      RECT 21.965 0.780 22.225 2.405 ;
      RECT 22.460 3.145 22.750 3.355 ;
      RECT 22.475 0.780 22.735 3.145 ;
      RECT 22.985 0.780 23.245 1.800 ;
      RECT 22.985 1.800 24.375 1.960 ;
      RECT 22.985 1.960 23.245 2.010 ;
      RECT 23.495 0.440 23.755 1.015 ;
      RECT 23.935 0.400 24.195 1.620 ;
      RECT 24.375 1.405 24.915 1.565 ;
      RECT 24.375 1.565 24.635 3.185 ;
      RECT 24.915 1.355 25.175 1.615 ;
    LAYER Via1 ;
      RECT 0.345 0.845 0.535 1.035 ;
      RECT 1.150 2.335 1.340 2.525 ;
      RECT 2.005 0.435 2.195 0.625 ;
      RECT 3.495 0.845 3.685 1.035 ;
      RECT 4.955 2.335 5.145 2.525 ;
      RECT 5.975 0.845 6.165 1.035 ;
      RECT 6.415 1.255 6.605 1.445 ;
      RECT 7.905 3.155 8.095 3.345 ;
      RECT 8.575 2.335 8.765 2.525 ;
      RECT 9.380 0.845 9.570 1.035 ;
      RECT 11.845 0.435 12.035 0.625 ;
      RECT 12.300 0.845 12.490 1.035 ;
      RECT 13.320 1.255 13.510 1.445 ;
      RECT 13.830 1.665 14.020 1.855 ;
      RECT 14.850 2.335 15.040 2.525 ;
      RECT 15.275 3.155 15.465 3.345 ;
      RECT 17.765 2.335 17.955 2.525 ;
      RECT 18.570 0.845 18.760 1.035 ;
      RECT 21.050 1.255 21.240 1.445 ;
      RECT 21.505 0.435 21.695 0.625 ;
      RECT 22.510 3.155 22.700 3.345 ;
      RECT 23.970 1.255 24.160 1.445 ;
    LAYER Metal2 ;
      RECT 0.295 0.840 3.735 1.040 ;
      RECT 1.100 2.330 1.780 2.530 ;
      RECT 1.780 1.660 1.980 2.530 ;
      RECT 1.955 0.430 21.745 0.630 ;
      RECT 1.980 1.660 6.655 1.860 ;
      RECT 4.905 2.330 10.830 2.530 ;
      RECT 5.925 0.840 12.540 1.040 ;
      RECT 6.365 1.250 6.655 1.450 ;
      RECT 6.410 1.450 6.610 1.660 ;
      RECT 7.855 3.150 22.750 3.350 ;
      RECT 10.830 1.660 11.030 2.530 ;
      RECT 11.030 1.660 14.070 1.860 ;
      RECT 13.270 1.250 16.280 1.450 ;
      RECT 14.800 2.330 21.530 2.530 ;
      RECT 16.280 0.840 20.030 1.040 ;
      RECT 16.280 1.040 16.480 1.450 ;
      RECT 20.030 0.840 20.230 1.450 ;
      RECT 20.230 1.250 21.290 1.450 ;
      RECT 21.530 1.250 21.730 2.530 ;
      RECT 21.730 1.250 24.210 1.450 ;
  END
END cpl_fa_1

END LIBRARY

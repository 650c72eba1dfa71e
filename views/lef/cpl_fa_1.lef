VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_fa_1 0 0 ;
  SIZE 28.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.320 1.250 8.945 2.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.125 1.250 9.750 2.575 ;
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
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.550 1.250 20.175 2.985 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.355 1.250 20.980 2.575 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.425 0.550 27.685 3.210 ;
        RECT 27.685 1.250 28.050 2.120 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.160 1.250 21.525 2.120 ;
        RECT 21.525 0.550 21.785 3.210 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.745 0.625 19.005 3.175 ;
        RECT 19.005 1.250 19.370 2.120 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.930 1.250 10.295 2.120 ;
        RECT 10.295 0.625 10.555 3.175 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.320 4.000 ;
        RECT 2.440 2.310 2.700 3.560 ;
        RECT 7.320 2.310 7.580 3.560 ;
        RECT 10.805 2.235 11.065 3.560 ;
        RECT 18.235 2.235 18.495 3.560 ;
        RECT 22.035 2.270 22.295 3.560 ;
        RECT 26.915 2.270 27.175 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.320 0.220 ;
        RECT 2.440 0.220 2.700 1.215 ;
        RECT 7.320 0.220 7.580 1.215 ;
        RECT 10.805 0.220 11.065 1.225 ;
        RECT 18.235 0.220 18.495 1.225 ;
        RECT 22.035 0.220 22.295 1.150 ;
        RECT 26.915 0.220 27.175 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.915 0.425 2.205 0.635 ;
      RECT 1.930 0.635 2.190 3.250 ;
      RECT 2.440 1.640 2.700 1.850 ;
      RECT 2.440 1.850 2.700 1.900 ;
      RECT 2.700 1.690 3.240 1.850 ;
      RECT 2.980 1.850 3.240 2.480 ;
      RECT 2.980 2.480 4.370 2.640 ;
      RECT 2.980 2.640 3.240 3.165 ;
      RECT 3.420 0.400 3.680 2.300 ;
      RECT 3.860 0.440 6.160 0.600 ;
      RECT 3.860 0.600 4.120 1.155 ;
      RECT 4.370 0.920 4.630 2.690 ;
      RECT 4.880 0.920 5.140 2.985 ;
      RECT 5.390 0.920 5.650 2.085 ;
      RECT 5.390 2.085 6.780 2.245 ;
      RECT 5.390 2.245 5.650 2.295 ;
      RECT 5.900 0.600 6.160 1.905 ;
      RECT 6.340 0.400 6.600 1.905 ;
      RECT 6.780 1.690 7.320 1.850 ;
      RECT 6.780 1.850 7.040 3.165 ;
      RECT 7.320 1.640 7.580 1.900 ;
      RECT 7.830 0.615 8.090 3.250 ;
      RECT 10.805 1.470 11.065 1.680 ;
      RECT 10.805 1.680 11.065 1.730 ;
      RECT 11.065 1.520 11.605 1.680 ;
      RECT 11.345 1.680 11.605 2.310 ;
      RECT 11.345 2.310 13.755 2.470 ;
      RECT 11.345 2.470 11.605 3.275 ;
      RECT 11.785 0.400 12.045 2.130 ;
      RECT 12.225 0.440 14.525 0.600 ;
      RECT 12.225 0.600 12.485 1.070 ;
      RECT 12.735 0.835 12.995 2.310 ;
      RECT 13.245 0.835 13.505 1.905 ;
      RECT 13.755 0.835 14.015 2.520 ;
      RECT 14.265 0.600 14.525 2.985 ;
      RECT 14.775 0.440 16.815 0.600 ;
      RECT 14.775 0.600 15.035 2.575 ;
      RECT 15.285 0.835 15.545 1.915 ;
      RECT 15.285 1.915 17.695 2.075 ;
      RECT 15.285 2.075 15.545 2.125 ;
      RECT 15.795 0.835 16.055 1.495 ;
      RECT 16.305 0.835 16.565 1.915 ;
      RECT 16.815 0.440 17.075 1.070 ;
      RECT 17.255 0.400 17.515 1.735 ;
      RECT 17.515 0.425 17.545 0.635 ;
      RECT 17.695 1.520 18.235 1.680 ;
      RECT 17.695 1.680 17.955 3.275 ;
      RECT 18.235 1.470 18.495 1.730 ;
      RECT 22.035 1.370 22.295 1.580 ;
      RECT 22.035 1.580 22.295 1.630 ;
      RECT 22.295 1.420 22.835 1.580 ;
      RECT 22.575 1.580 22.835 2.210 ;
      RECT 22.575 2.210 23.965 2.370 ;
      RECT 22.575 2.370 22.835 3.155 ;
      RECT 22.985 0.425 23.015 0.635 ;
      RECT 23.015 0.400 23.275 2.030 ;
      RECT 23.455 0.440 25.495 0.600 ;
      RECT 23.455 0.600 23.715 1.905 ;
      RECT 23.965 0.785 24.225 2.420 ;
      RECT 24.475 0.785 24.735 2.985 ;
      RECT 24.985 0.785 25.245 1.815 ;
      RECT 24.985 1.815 26.375 1.975 ;
      RECT 24.985 1.975 25.245 2.025 ;
      RECT 25.495 0.440 25.755 1.020 ;
      RECT 25.935 0.400 26.195 1.635 ;
      RECT 26.375 1.420 26.915 1.580 ;
      RECT 26.375 1.580 26.635 3.155 ;
      RECT 26.915 1.370 27.175 1.630 ;
    LAYER Via1 ;
      RECT 0.305 2.335 0.495 2.525 ;
      RECT 1.110 0.845 1.300 1.035 ;
      RECT 1.965 0.435 2.155 0.625 ;
      RECT 3.455 1.665 3.645 1.855 ;
      RECT 4.915 2.745 5.105 2.935 ;
      RECT 5.935 1.665 6.125 1.855 ;
      RECT 6.375 0.845 6.565 1.035 ;
      RECT 7.865 0.845 8.055 1.035 ;
      RECT 8.535 2.745 8.725 2.935 ;
      RECT 9.340 2.335 9.530 2.525 ;
      RECT 11.820 0.845 12.010 1.035 ;
      RECT 13.280 1.665 13.470 1.855 ;
      RECT 14.300 2.745 14.490 2.935 ;
      RECT 14.810 2.335 15.000 2.525 ;
      RECT 15.830 1.255 16.020 1.445 ;
      RECT 17.305 0.435 17.495 0.625 ;
      RECT 19.765 2.745 19.955 2.935 ;
      RECT 20.570 2.335 20.760 2.525 ;
      RECT 23.035 0.435 23.225 0.625 ;
      RECT 23.490 1.665 23.680 1.855 ;
      RECT 24.510 2.745 24.700 2.935 ;
      RECT 25.970 0.845 26.160 1.035 ;
    LAYER Metal2 ;
      RECT 0.255 2.330 3.695 2.530 ;
      RECT 1.060 0.840 6.615 1.040 ;
      RECT 1.915 0.430 23.275 0.630 ;
      RECT 3.405 1.660 3.695 1.860 ;
      RECT 3.450 1.860 3.650 2.330 ;
      RECT 4.865 2.740 14.540 2.940 ;
      RECT 5.885 1.660 6.175 1.860 ;
      RECT 5.885 2.330 15.050 2.530 ;
      RECT 5.930 1.860 6.130 2.330 ;
      RECT 7.815 0.840 26.210 1.040 ;
      RECT 13.230 1.660 15.490 1.860 ;
      RECT 15.290 1.860 15.490 2.940 ;
      RECT 15.490 2.740 24.750 2.940 ;
      RECT 15.780 1.250 16.070 1.450 ;
      RECT 15.840 1.450 16.040 2.330 ;
      RECT 15.840 2.330 23.730 2.530 ;
      RECT 23.440 1.660 23.730 1.860 ;
      RECT 23.485 1.860 23.685 2.330 ;
  END
END cpl_fa_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_xor2_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.080 0.855 3.340 2.555 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.060 0.440 4.100 0.600 ;
        RECT 2.060 0.600 2.320 1.090 ;
        RECT 4.100 0.440 4.360 1.090 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.620 0.400 1.880 2.165 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.540 0.400 4.800 1.770 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.030 0.550 6.290 3.210 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.550 0.390 3.210 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 0.640 2.270 0.900 3.560 ;
        RECT 5.520 2.270 5.780 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.640 0.220 0.900 1.150 ;
        RECT 5.520 0.220 5.780 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.505 0.900 1.715 ;
      RECT 0.640 1.715 0.900 1.765 ;
      RECT 0.900 1.555 1.440 1.715 ;
      RECT 1.180 1.715 1.440 2.345 ;
      RECT 1.180 2.345 2.570 2.505 ;
      RECT 1.180 2.505 1.440 3.280 ;
      RECT 2.570 0.855 2.830 2.555 ;
      RECT 3.590 0.855 3.850 1.950 ;
      RECT 3.590 1.950 4.980 2.110 ;
      RECT 3.590 2.110 3.850 2.160 ;
      RECT 4.980 1.555 5.520 1.715 ;
      RECT 4.980 1.715 5.240 3.280 ;
      RECT 5.520 1.505 5.780 1.765 ;
  END
END cpl_xor2_1

END LIBRARY

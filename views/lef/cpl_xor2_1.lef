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
        RECT 3.085 0.890 3.345 2.630 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.065 0.440 4.105 0.600 ;
        RECT 2.065 0.600 2.325 1.125 ;
        RECT 4.105 0.440 4.365 1.125 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.625 0.400 1.885 2.240 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.545 0.400 4.805 1.845 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.040 0.660 6.300 3.215 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.660 0.390 3.215 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 0.640 2.615 0.900 3.560 ;
        RECT 5.530 2.615 5.790 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.640 0.220 0.900 0.920 ;
        RECT 5.530 0.220 5.790 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.580 0.900 1.790 ;
      RECT 0.640 1.790 0.900 1.840 ;
      RECT 0.900 1.630 1.445 1.790 ;
      RECT 1.185 1.790 1.445 2.420 ;
      RECT 1.185 2.420 2.575 2.580 ;
      RECT 1.185 2.580 1.445 3.195 ;
      RECT 2.575 0.890 2.835 2.630 ;
      RECT 3.595 0.890 3.855 2.025 ;
      RECT 3.595 2.025 4.985 2.185 ;
      RECT 3.595 2.185 3.855 2.235 ;
      RECT 4.985 1.630 5.530 1.790 ;
      RECT 4.985 1.790 5.245 3.195 ;
      RECT 5.530 1.580 5.790 1.840 ;
  END
END cpl_xor2_1

END LIBRARY

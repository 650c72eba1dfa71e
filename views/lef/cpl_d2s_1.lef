VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_d2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_d2s_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.310 1.070 2.570 1.900 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 1.330 1.040 1.970 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.550 0.390 3.090 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.640 2.150 0.900 3.560 ;
        RECT 2.310 2.080 2.570 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.640 0.220 0.900 1.150 ;
        RECT 2.310 0.220 2.570 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.220 0.600 1.480 3.125 ;
      RECT 1.660 2.450 2.060 2.710 ;
      RECT 1.800 0.600 2.060 2.450 ;
  END
END cpl_d2s_1

END LIBRARY

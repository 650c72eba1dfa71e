VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_s2d_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_s2d_1 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.150 2.425 1.410 2.940 ;
        RECT 1.150 2.940 2.615 3.100 ;
        RECT 2.355 0.550 2.615 1.620 ;
        RECT 2.355 1.620 2.865 1.780 ;
        RECT 2.355 1.780 2.615 2.940 ;
        RECT 2.865 1.570 3.125 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.395 0.550 4.655 3.210 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.550 0.390 3.210 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.640 2.270 0.900 3.560 ;
        RECT 2.100 3.280 2.360 3.560 ;
        RECT 2.865 2.270 3.125 3.560 ;
        RECT 3.885 2.270 4.145 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.640 0.220 0.900 1.150 ;
        RECT 1.405 0.220 1.665 0.500 ;
        RECT 2.865 0.220 3.125 0.910 ;
        RECT 3.885 0.220 4.145 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.570 0.900 1.620 ;
      RECT 0.640 1.620 2.105 1.780 ;
      RECT 0.640 1.780 0.900 1.830 ;
      RECT 1.660 1.780 1.920 2.685 ;
      RECT 1.845 0.550 2.105 1.620 ;
      RECT 3.375 0.650 3.635 1.620 ;
      RECT 3.375 1.620 3.885 1.780 ;
      RECT 3.375 1.780 3.635 3.210 ;
      RECT 3.885 1.570 4.145 1.830 ;
  END
END cpl_s2d_1

END LIBRARY

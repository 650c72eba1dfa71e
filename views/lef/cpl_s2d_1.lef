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
        RECT 1.150 2.125 1.410 2.940 ;
        RECT 1.150 2.940 2.615 3.100 ;
        RECT 2.355 0.590 2.615 1.570 ;
        RECT 2.355 1.570 2.865 1.730 ;
        RECT 2.355 1.730 2.615 2.940 ;
        RECT 2.865 1.520 3.125 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.395 0.585 4.655 3.115 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.585 0.390 3.115 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.640 2.855 0.900 3.560 ;
        RECT 2.100 3.280 2.360 3.560 ;
        RECT 2.865 2.520 3.125 3.560 ;
        RECT 3.885 2.855 4.145 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.640 0.220 0.900 0.845 ;
        RECT 1.405 0.220 1.665 0.500 ;
        RECT 2.865 0.220 3.125 1.155 ;
        RECT 3.885 0.220 4.145 0.845 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.520 0.900 1.570 ;
      RECT 0.640 1.570 2.105 1.730 ;
      RECT 0.640 1.730 0.900 1.780 ;
      RECT 1.660 1.730 1.920 2.725 ;
      RECT 1.845 0.590 2.105 1.570 ;
      RECT 3.375 0.555 3.635 1.570 ;
      RECT 3.375 1.570 3.885 1.730 ;
      RECT 3.375 1.730 3.635 3.120 ;
      RECT 3.885 1.520 4.145 1.780 ;
  END
END cpl_s2d_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_dcvsl_xor2_1
  CLASS CORE ;
  FOREIGN bs_dcvsl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.920 4.165 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.920 3.685 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.920 3.205 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.920 2.725 3.810 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.680 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.465 0.325 3.595 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355 0.465 7.525 3.595 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.680 0.085 ;
        RECT 0.605 0.085 0.775 1.135 ;
        RECT 3.755 0.085 3.925 1.210 ;
        RECT 6.835 0.085 7.005 1.135 ;
        RECT 2.315 0.470 2.485 1.210 ;
        RECT 4.235 0.470 4.405 1.210 ;
        RECT 2.795 0.540 2.965 1.750 ;
        RECT 3.275 0.540 3.445 1.210 ;
        RECT 4.715 0.540 4.885 1.380 ;
        RECT 5.195 0.540 5.365 1.210 ;
        RECT 1.515 1.210 1.685 2.250 ;
        RECT 6.315 1.210 6.485 3.550 ;
        RECT 0.525 1.465 0.855 1.635 ;
        RECT 6.755 1.465 7.085 1.635 ;
        RECT 1.905 1.580 2.075 3.550 ;
        RECT 0.605 1.635 0.775 1.750 ;
        RECT 6.835 1.635 7.005 1.750 ;
        RECT 4.475 1.920 4.645 3.230 ;
        RECT 4.955 1.920 5.125 3.600 ;
        RECT 5.925 1.920 6.095 2.250 ;
        RECT 0.605 2.590 0.775 3.985 ;
        RECT 6.835 2.590 7.005 3.985 ;
        RECT 1.125 3.220 1.295 3.985 ;
        RECT 5.535 3.220 5.705 3.985 ;
        RECT 0.000 3.985 7.680 4.155 ;
      LAYER met1 ;
        RECT 2.255 0.440 4.465 0.670 ;
        RECT 3.215 0.810 5.425 1.040 ;
        RECT 1.455 1.180 6.545 1.410 ;
        RECT 0.545 1.550 3.025 1.780 ;
        RECT 6.255 1.550 7.065 1.780 ;
        RECT 1.845 1.920 6.155 2.150 ;
        RECT 2.975 3.030 4.705 3.260 ;
        RECT 2.495 3.400 5.185 3.630 ;
  END
END bs_dcvsl_xor2_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_dcvsl_maj3_1
  CLASS CORE ;
  FOREIGN bs_dcvsl_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355 1.920 7.525 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.835 1.920 8.005 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.920 2.725 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.920 3.205 3.810 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.920 4.645 3.810 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.920 4.165 3.810 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 11.040 4.310 ;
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
        RECT 10.715 0.465 10.885 3.595 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.040 0.085 ;
        RECT 0.605 0.085 0.775 1.135 ;
        RECT 4.235 0.085 4.405 1.210 ;
        RECT 7.595 0.085 7.765 1.210 ;
        RECT 10.195 0.085 10.365 1.135 ;
        RECT 2.795 0.470 2.965 1.210 ;
        RECT 3.755 0.470 3.925 1.210 ;
        RECT 4.715 0.470 4.885 1.210 ;
        RECT 5.675 0.470 5.845 1.210 ;
        RECT 3.275 0.540 3.445 1.210 ;
        RECT 5.195 0.540 5.365 1.750 ;
        RECT 6.635 0.540 6.805 1.750 ;
        RECT 7.115 0.540 7.285 1.210 ;
        RECT 8.075 0.540 8.245 1.210 ;
        RECT 8.555 0.540 8.725 1.210 ;
        RECT 1.515 0.840 1.685 2.250 ;
        RECT 9.675 0.840 9.845 3.550 ;
        RECT 9.285 1.210 9.455 2.250 ;
        RECT 0.525 1.465 0.855 1.635 ;
        RECT 10.115 1.465 10.445 1.635 ;
        RECT 1.905 1.580 2.075 3.550 ;
        RECT 0.605 1.635 0.775 1.750 ;
        RECT 10.195 1.635 10.365 1.750 ;
        RECT 3.515 1.920 3.685 2.860 ;
        RECT 4.955 1.920 5.125 3.600 ;
        RECT 5.435 1.920 5.605 2.490 ;
        RECT 6.875 1.920 7.045 3.600 ;
        RECT 8.315 1.920 8.485 3.230 ;
        RECT 0.605 2.590 0.775 3.985 ;
        RECT 10.195 2.590 10.365 3.985 ;
        RECT 1.125 3.220 1.295 3.985 ;
        RECT 8.895 3.220 9.065 3.985 ;
        RECT 0.000 3.985 11.040 4.155 ;
      LAYER met1 ;
        RECT 2.735 0.440 3.985 0.670 ;
        RECT 4.655 0.440 5.905 0.670 ;
        RECT 1.455 0.810 9.905 1.040 ;
        RECT 5.135 1.180 9.515 1.410 ;
        RECT 0.545 1.550 6.865 1.780 ;
        RECT 9.615 1.550 10.425 1.780 ;
        RECT 5.375 2.290 7.585 2.520 ;
        RECT 3.455 2.660 8.065 2.890 ;
        RECT 2.975 3.030 8.545 3.260 ;
        RECT 2.495 3.400 7.105 3.630 ;
  END
END bs_dcvsl_maj3_1

END LIBRARY

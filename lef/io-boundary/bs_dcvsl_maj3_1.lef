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
  SIZE 30.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.915 1.920 18.085 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.395 1.920 18.565 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.835 1.920 20.005 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.315 1.920 20.485 3.810 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.555 1.920 14.725 3.810 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.035 1.920 15.205 3.810 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 30.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 30.240 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.615 0.325 3.515 ;
    END
  END X
  PIN X_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 29.915 0.615 30.085 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 30.240 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 6.395 0.085 6.565 1.285 ;
        RECT 13.115 0.085 13.285 1.285 ;
        RECT 15.035 0.085 15.205 1.285 ;
        RECT 16.955 0.085 17.125 1.285 ;
        RECT 23.675 0.085 23.845 1.285 ;
        RECT 28.725 0.085 28.895 1.285 ;
        RECT 3.515 0.470 3.685 1.285 ;
        RECT 5.435 0.470 5.605 1.285 ;
        RECT 7.355 0.470 7.525 1.285 ;
        RECT 8.315 0.470 8.485 1.285 ;
        RECT 10.235 0.470 10.405 1.285 ;
        RECT 12.155 0.470 12.325 1.285 ;
        RECT 14.075 0.470 14.245 1.285 ;
        RECT 15.995 0.470 16.165 1.285 ;
        RECT 17.915 0.470 18.085 1.285 ;
        RECT 19.835 0.470 20.005 1.285 ;
        RECT 21.755 0.470 21.925 1.285 ;
        RECT 22.715 0.470 22.885 1.285 ;
        RECT 24.635 0.470 24.805 1.285 ;
        RECT 26.555 0.470 26.725 1.285 ;
        RECT 4.475 0.615 4.645 1.750 ;
        RECT 9.275 0.615 9.445 1.750 ;
        RECT 11.195 0.615 11.365 1.750 ;
        RECT 18.875 0.615 19.045 1.380 ;
        RECT 20.795 0.615 20.965 1.380 ;
        RECT 25.595 0.615 25.765 1.380 ;
        RECT 2.160 1.210 2.330 2.250 ;
        RECT 28.175 1.210 28.345 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 28.645 1.515 28.975 1.685 ;
        RECT 2.800 1.580 2.970 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 28.725 1.685 28.895 1.750 ;
        RECT 3.995 1.920 5.125 2.250 ;
        RECT 5.915 1.920 9.925 2.250 ;
        RECT 10.715 1.920 11.845 2.250 ;
        RECT 25.115 1.920 26.245 2.250 ;
        RECT 27.535 1.920 27.705 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 28.725 2.170 28.895 3.985 ;
        RECT 3.995 2.250 4.165 3.600 ;
        RECT 5.915 2.250 6.085 3.230 ;
        RECT 10.715 2.250 10.885 3.600 ;
        RECT 25.115 2.250 25.285 3.600 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 26.895 3.220 27.065 3.985 ;
        RECT 0.000 3.985 30.240 4.155 ;
      LAYER met1 ;
        RECT 3.455 0.440 7.585 0.670 ;
        RECT 8.255 0.440 14.305 0.670 ;
        RECT 15.935 0.440 21.985 0.670 ;
        RECT 22.655 0.440 26.785 0.670 ;
        RECT 2.100 1.180 28.405 1.410 ;
        RECT 0.910 1.550 11.425 1.780 ;
        RECT 28.115 1.550 28.955 1.780 ;
        RECT 2.740 1.920 27.765 2.150 ;
        RECT 5.855 3.030 20.065 3.260 ;
        RECT 3.935 3.400 18.145 3.630 ;
        RECT 18.335 3.400 25.345 3.630 ;
  END
END bs_dcvsl_maj3_1

END LIBRARY

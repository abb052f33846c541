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
  SIZE 18.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.920 8.485 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.795 1.920 8.965 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.920 4.645 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.920 5.125 3.810 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 18.720 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 18.720 4.310 ;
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
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.395 0.615 18.565 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 18.720 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 7.835 0.085 8.005 1.285 ;
        RECT 10.715 0.085 10.885 1.285 ;
        RECT 17.185 0.085 17.355 1.285 ;
        RECT 3.035 0.470 3.205 1.285 ;
        RECT 4.955 0.470 5.125 1.285 ;
        RECT 6.875 0.470 7.045 1.285 ;
        RECT 8.795 0.470 8.965 1.285 ;
        RECT 9.755 0.470 9.925 1.285 ;
        RECT 11.675 0.470 11.845 1.285 ;
        RECT 13.595 0.470 13.765 1.285 ;
        RECT 15.515 0.470 15.685 1.285 ;
        RECT 3.995 0.615 4.165 1.380 ;
        RECT 5.915 0.615 6.085 1.750 ;
        RECT 12.635 0.615 12.805 1.750 ;
        RECT 14.555 0.615 14.725 1.380 ;
        RECT 1.910 1.210 2.080 2.250 ;
        RECT 16.635 1.210 16.805 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 17.105 1.515 17.435 1.685 ;
        RECT 2.300 1.580 2.470 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 17.185 1.685 17.355 1.750 ;
        RECT 12.155 1.920 13.285 2.250 ;
        RECT 14.075 1.920 15.205 2.250 ;
        RECT 16.245 1.920 16.415 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 17.185 2.170 17.355 3.985 ;
        RECT 12.155 2.250 12.325 3.600 ;
        RECT 14.075 2.250 14.245 3.230 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 15.855 3.220 16.025 3.985 ;
        RECT 0.000 3.985 18.720 4.155 ;
      LAYER met1 ;
        RECT 2.975 0.440 9.025 0.670 ;
        RECT 9.695 0.440 15.745 0.670 ;
        RECT 1.850 1.180 16.865 1.410 ;
        RECT 0.910 1.550 12.865 1.780 ;
        RECT 16.575 1.550 17.415 1.780 ;
        RECT 2.240 1.920 16.475 2.150 ;
        RECT 4.895 3.030 14.305 3.260 ;
        RECT 3.455 3.400 12.385 3.630 ;
  END
END bs_dcvsl_xor2_1

END LIBRARY

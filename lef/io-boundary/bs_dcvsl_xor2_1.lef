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
  SIZE 19.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.795 1.920 8.965 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.275 1.920 9.445 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.920 5.125 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.920 5.605 3.810 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 19.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 19.680 4.310 ;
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
        RECT 19.355 0.615 19.525 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 19.680 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 8.315 0.085 8.485 1.285 ;
        RECT 11.195 0.085 11.365 1.285 ;
        RECT 18.165 0.085 18.335 1.285 ;
        RECT 3.515 0.470 3.685 1.285 ;
        RECT 5.435 0.470 5.605 1.285 ;
        RECT 7.355 0.470 7.525 1.285 ;
        RECT 9.275 0.470 9.445 1.285 ;
        RECT 10.235 0.470 10.405 1.285 ;
        RECT 12.155 0.470 12.325 1.285 ;
        RECT 14.075 0.470 14.245 1.285 ;
        RECT 15.995 0.470 16.165 1.285 ;
        RECT 4.475 0.615 4.645 1.380 ;
        RECT 6.395 0.615 6.565 1.750 ;
        RECT 13.115 0.615 13.285 1.750 ;
        RECT 15.035 0.615 15.205 1.380 ;
        RECT 2.160 1.210 2.330 2.250 ;
        RECT 17.615 1.210 17.785 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 18.085 1.515 18.415 1.685 ;
        RECT 2.800 1.580 2.970 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 18.165 1.685 18.335 1.750 ;
        RECT 12.635 1.920 13.765 2.250 ;
        RECT 14.555 1.920 15.685 2.250 ;
        RECT 16.975 1.920 17.145 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 18.165 2.170 18.335 3.985 ;
        RECT 12.635 2.250 12.805 3.600 ;
        RECT 14.555 2.250 14.725 3.230 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 16.335 3.220 16.505 3.985 ;
        RECT 0.000 3.985 19.680 4.155 ;
      LAYER met1 ;
        RECT 3.455 0.440 9.505 0.670 ;
        RECT 10.175 0.440 16.225 0.670 ;
        RECT 2.100 1.180 17.845 1.410 ;
        RECT 0.910 1.550 13.345 1.780 ;
        RECT 17.555 1.550 18.395 1.780 ;
        RECT 2.740 1.920 17.205 2.150 ;
        RECT 5.375 3.030 14.785 3.260 ;
        RECT 3.935 3.400 12.865 3.630 ;
  END
END bs_dcvsl_xor2_1

END LIBRARY

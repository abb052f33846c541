VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_dcvsl_nand2_1
  CLASS CORE ;
  FOREIGN bs_dcvsl_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.880 BY 4.070 ;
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
        RECT 5.435 1.920 5.605 3.810 ;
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
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 14.880 4.310 ;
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
        RECT 14.555 0.615 14.725 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 14.880 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 3.515 0.085 3.685 1.285 ;
        RECT 5.435 0.085 5.605 1.285 ;
        RECT 9.275 0.085 9.445 1.285 ;
        RECT 11.195 0.085 11.365 1.285 ;
        RECT 13.365 0.085 13.535 1.285 ;
        RECT 6.395 0.470 6.565 1.285 ;
        RECT 8.315 0.470 8.485 1.285 ;
        RECT 4.475 0.615 4.645 1.750 ;
        RECT 7.355 0.615 7.525 1.380 ;
        RECT 10.235 0.615 10.405 1.750 ;
        RECT 2.160 1.210 2.330 2.250 ;
        RECT 12.815 1.210 12.985 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 13.285 1.515 13.615 1.685 ;
        RECT 2.800 1.580 2.970 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 13.365 1.685 13.535 1.750 ;
        RECT 5.915 1.920 6.085 3.230 ;
        RECT 6.875 1.920 8.005 2.250 ;
        RECT 12.175 1.920 12.345 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 13.365 2.170 13.535 3.985 ;
        RECT 6.875 2.250 7.045 3.600 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 11.535 3.220 11.705 3.985 ;
        RECT 0.000 3.985 14.880 4.155 ;
      LAYER met1 ;
        RECT 6.335 0.440 8.545 0.670 ;
        RECT 2.100 1.180 13.045 1.410 ;
        RECT 0.910 1.550 10.465 1.780 ;
        RECT 12.755 1.550 13.595 1.780 ;
        RECT 2.740 1.920 12.405 2.150 ;
        RECT 5.855 3.030 9.025 3.260 ;
        RECT 5.375 3.400 7.105 3.630 ;
  END
END bs_dcvsl_nand2_1

END LIBRARY

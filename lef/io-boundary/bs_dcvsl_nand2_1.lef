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
  SIZE 13.920 BY 4.070 ;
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
        RECT 4.955 1.920 5.125 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.920 4.645 3.810 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 13.920 4.310 ;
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
        RECT 13.595 0.615 13.765 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 13.920 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 3.035 0.085 3.205 1.285 ;
        RECT 4.955 0.085 5.125 1.285 ;
        RECT 8.795 0.085 8.965 1.285 ;
        RECT 10.715 0.085 10.885 1.285 ;
        RECT 12.385 0.085 12.555 1.285 ;
        RECT 5.915 0.470 6.085 1.285 ;
        RECT 7.835 0.470 8.005 1.285 ;
        RECT 3.995 0.615 4.165 1.750 ;
        RECT 6.875 0.615 7.045 1.380 ;
        RECT 9.755 0.615 9.925 1.750 ;
        RECT 1.910 1.210 2.080 2.250 ;
        RECT 11.835 1.210 12.005 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 12.305 1.515 12.635 1.685 ;
        RECT 2.300 1.580 2.470 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 12.385 1.685 12.555 1.750 ;
        RECT 5.435 1.920 5.605 3.230 ;
        RECT 6.395 1.920 7.525 2.250 ;
        RECT 11.445 1.920 11.615 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 12.385 2.170 12.555 3.985 ;
        RECT 6.395 2.250 6.565 3.600 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 11.055 3.220 11.225 3.985 ;
        RECT 0.000 3.985 13.920 4.155 ;
      LAYER met1 ;
        RECT 5.855 0.440 8.065 0.670 ;
        RECT 1.850 1.180 12.065 1.410 ;
        RECT 0.910 1.550 9.985 1.780 ;
        RECT 11.775 1.550 12.615 1.780 ;
        RECT 2.240 1.920 11.675 2.150 ;
        RECT 5.375 3.030 8.545 3.260 ;
        RECT 4.895 3.400 6.625 3.630 ;
  END
END bs_dcvsl_nand2_1

END LIBRARY

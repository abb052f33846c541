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
  SIZE 7.200 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.920 3.685 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.920 4.165 3.810 ;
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
        RECT 0.000 -0.240 7.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.200 4.310 ;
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
        RECT 6.875 0.465 7.045 3.595 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.200 0.085 ;
        RECT 0.605 0.085 0.775 1.135 ;
        RECT 3.755 0.085 3.925 1.210 ;
        RECT 4.715 0.085 4.885 1.210 ;
        RECT 6.355 0.085 6.525 1.135 ;
        RECT 2.795 0.540 2.965 1.380 ;
        RECT 3.275 0.540 3.445 1.210 ;
        RECT 4.235 0.540 4.405 1.750 ;
        RECT 1.515 1.210 1.685 2.250 ;
        RECT 5.835 1.210 6.005 3.550 ;
        RECT 0.525 1.465 0.855 1.635 ;
        RECT 6.275 1.465 6.605 1.635 ;
        RECT 1.905 1.580 2.075 3.550 ;
        RECT 0.605 1.635 0.775 1.750 ;
        RECT 6.355 1.635 6.525 1.750 ;
        RECT 4.475 1.920 4.645 3.600 ;
        RECT 5.445 1.920 5.615 2.250 ;
        RECT 0.605 2.590 0.775 3.985 ;
        RECT 6.355 2.590 6.525 3.985 ;
        RECT 1.125 3.220 1.295 3.985 ;
        RECT 5.055 3.220 5.225 3.985 ;
        RECT 0.000 3.985 7.200 4.155 ;
      LAYER met1 ;
        RECT 1.455 1.180 6.065 1.410 ;
        RECT 0.545 1.550 4.465 1.780 ;
        RECT 5.775 1.550 6.585 1.780 ;
        RECT 1.845 1.920 5.675 2.150 ;
        RECT 2.495 3.400 4.705 3.630 ;
  END
END bs_dcvsl_nand2_1

END LIBRARY

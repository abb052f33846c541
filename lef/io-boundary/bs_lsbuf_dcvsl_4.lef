VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lsbuf_dcvsl_4
  CLASS CORE ;
  FOREIGN bs_lsbuf_dcvsl_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.255 5.605 1.685 ;
    END
  END A
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 1.510 0.000 1.850 4.070 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.155 3.985 0.325 4.155 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.720 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.255 1.285 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.190 0.085 0.360 1.285 ;
        RECT 1.750 0.085 1.920 1.285 ;
        RECT 3.310 0.085 3.480 1.285 ;
        RECT 4.640 0.085 4.810 1.285 ;
        RECT 3.860 0.615 4.030 1.515 ;
        RECT 5.970 0.615 6.140 2.675 ;
        RECT 2.870 1.515 4.030 1.685 ;
        RECT 3.860 1.685 4.030 2.335 ;
        RECT 5.300 1.855 5.800 2.025 ;
        RECT 0.190 2.170 0.360 3.985 ;
        RECT 1.750 2.170 1.920 3.985 ;
        RECT 3.310 2.170 3.480 3.985 ;
        RECT 3.860 2.335 5.800 2.505 ;
        RECT 3.860 2.505 4.030 3.550 ;
        RECT 4.200 2.675 6.140 2.845 ;
        RECT 5.970 2.845 6.140 3.550 ;
        RECT 4.915 3.220 5.085 3.985 ;
        RECT 0.000 3.985 6.720 4.155 ;
      LAYER met1 ;
        RECT 1.520 1.810 5.780 2.070 ;
  END
END bs_lsbuf_dcvsl_4

END LIBRARY

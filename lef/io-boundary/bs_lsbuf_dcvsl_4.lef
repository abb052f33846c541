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
  SIZE 9.120 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.835 0.255 8.005 1.685 ;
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
        RECT 0.000 -0.240 9.120 0.240 ;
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
        RECT 0.000 3.830 9.120 4.310 ;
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
        RECT 0.000 -0.085 9.120 0.085 ;
        RECT 0.190 0.085 0.360 1.285 ;
        RECT 1.750 0.085 1.920 1.285 ;
        RECT 3.310 0.085 3.480 1.285 ;
        RECT 4.640 0.085 4.810 1.285 ;
        RECT 3.860 0.615 4.030 1.515 ;
        RECT 5.420 0.615 5.590 1.285 ;
        RECT 6.860 0.615 7.030 1.285 ;
        RECT 8.420 0.615 8.590 2.675 ;
        RECT 2.870 1.515 4.030 1.685 ;
        RECT 3.860 1.685 4.030 2.335 ;
        RECT 7.750 1.855 8.250 2.025 ;
        RECT 0.190 2.170 0.360 3.985 ;
        RECT 1.750 2.170 1.920 3.985 ;
        RECT 3.310 2.170 3.480 3.985 ;
        RECT 3.860 2.335 8.250 2.505 ;
        RECT 3.860 2.505 4.030 3.550 ;
        RECT 4.200 2.675 8.590 2.845 ;
        RECT 8.420 2.845 8.590 3.550 ;
        RECT 6.140 3.220 6.310 3.985 ;
        RECT 0.000 3.985 9.120 4.155 ;
      LAYER met1 ;
        RECT 3.800 0.810 5.650 1.040 ;
        RECT 6.800 0.810 8.650 1.040 ;
        RECT 1.520 1.810 8.230 2.070 ;
  END
END bs_lsbuf_dcvsl_4

END LIBRARY

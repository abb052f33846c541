VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lsbuf_dcvsl_1
  CLASS CORE ;
  FOREIGN bs_lsbuf_dcvsl_1 ;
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
        RECT 0.155 0.255 0.325 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 2.300 0.085 2.470 1.285 ;
        RECT 1.520 0.615 1.690 1.515 ;
        RECT 3.080 0.615 3.250 1.285 ;
        RECT 4.520 0.615 4.690 1.285 ;
        RECT 6.080 0.615 6.250 2.675 ;
        RECT 0.530 1.515 1.690 1.685 ;
        RECT 1.520 1.685 1.690 2.335 ;
        RECT 5.410 1.855 5.910 2.025 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 1.520 2.335 5.910 2.505 ;
        RECT 1.520 2.505 1.690 3.550 ;
        RECT 1.860 2.675 6.250 2.845 ;
        RECT 6.080 2.845 6.250 3.550 ;
        RECT 3.800 3.220 3.970 3.985 ;
        RECT 0.000 3.985 6.720 4.155 ;
      LAYER met1 ;
        RECT 1.460 0.810 3.310 1.040 ;
        RECT 4.460 0.810 6.310 1.040 ;
        RECT 1.520 1.810 5.890 2.070 ;
  END
END bs_lsbuf_dcvsl_1

END LIBRARY

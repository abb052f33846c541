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
  SIZE 4.320 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.255 3.685 1.635 ;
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
        RECT 0.000 -0.240 4.320 0.240 ;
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
        RECT 0.000 3.830 4.320 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.320 0.085 ;
        RECT 0.235 0.085 0.405 1.135 ;
        RECT 1.095 0.085 1.265 1.135 ;
        RECT 1.955 0.085 2.125 1.135 ;
        RECT 2.905 0.085 3.075 1.210 ;
        RECT 2.475 0.540 2.645 1.465 ;
        RECT 3.855 0.540 4.025 2.625 ;
        RECT 1.865 1.465 2.645 1.635 ;
        RECT 2.475 1.635 2.645 2.285 ;
        RECT 3.185 1.805 3.685 1.975 ;
        RECT 2.475 2.285 3.685 2.455 ;
        RECT 2.475 2.455 2.645 3.550 ;
        RECT 0.235 2.590 0.405 3.985 ;
        RECT 1.095 2.590 1.265 3.985 ;
        RECT 1.955 2.590 2.125 3.985 ;
        RECT 2.815 2.625 4.025 2.795 ;
        RECT 3.855 2.795 4.025 3.550 ;
        RECT 3.165 3.220 3.335 3.985 ;
        RECT 0.000 3.985 4.320 4.155 ;
      LAYER met1 ;
        RECT 1.520 1.760 3.665 2.020 ;
  END
END bs_lsbuf_dcvsl_4

END LIBRARY

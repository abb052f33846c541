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
  SIZE 2.880 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.255 2.245 1.635 ;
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
        RECT 0.000 -0.240 2.880 0.240 ;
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
        RECT 0.000 3.830 2.880 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.255 0.325 3.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.880 0.085 ;
        RECT 0.605 0.085 0.775 1.135 ;
        RECT 1.555 0.085 1.725 1.210 ;
        RECT 1.125 0.540 1.295 1.465 ;
        RECT 2.505 0.540 2.675 2.625 ;
        RECT 0.515 1.465 1.295 1.635 ;
        RECT 1.125 1.635 1.295 2.285 ;
        RECT 1.835 1.805 2.335 1.975 ;
        RECT 1.125 2.285 2.335 2.455 ;
        RECT 1.125 2.455 1.295 3.550 ;
        RECT 0.605 2.590 0.775 3.985 ;
        RECT 1.465 2.625 2.675 2.795 ;
        RECT 2.505 2.795 2.675 3.550 ;
        RECT 1.815 3.220 1.985 3.985 ;
        RECT 0.000 3.985 2.880 4.155 ;
      LAYER met1 ;
        RECT 1.520 1.760 2.315 2.020 ;
  END
END bs_lsbuf_dcvsl_1

END LIBRARY

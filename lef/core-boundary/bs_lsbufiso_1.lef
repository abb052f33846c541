VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lsbufiso_1
  CLASS CORE ;
  FOREIGN bs_lsbufiso_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.255 3.205 1.635 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.255 0.325 3.815 ;
    END
  END SLEEP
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
        RECT 0.000 -0.240 3.840 0.240 ;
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
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.885 1.765 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.840 0.085 ;
        RECT 0.590 0.085 0.760 1.135 ;
        RECT 1.450 0.085 1.620 1.135 ;
        RECT 2.425 0.085 2.595 1.210 ;
        RECT 1.995 0.540 2.165 1.385 ;
        RECT 3.375 0.540 3.545 2.625 ;
        RECT 1.790 1.385 2.165 1.715 ;
        RECT 1.995 1.715 2.165 2.285 ;
        RECT 2.705 1.805 3.205 1.975 ;
        RECT 0.590 2.170 0.760 3.985 ;
        RECT 1.995 2.285 3.205 2.455 ;
        RECT 1.995 2.455 2.165 3.550 ;
        RECT 2.335 2.625 3.545 2.795 ;
        RECT 3.375 2.795 3.545 3.550 ;
        RECT 2.685 3.220 2.855 3.985 ;
        RECT 0.000 3.985 3.840 4.155 ;
      LAYER met1 ;
        RECT 1.520 1.760 3.185 2.020 ;
  END
END bs_lsbufiso_1

END LIBRARY

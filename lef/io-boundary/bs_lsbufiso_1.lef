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
  SIZE 7.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 0.255 6.565 1.685 ;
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
        RECT 0.000 -0.240 7.680 0.240 ;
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
        RECT 0.000 3.830 7.680 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.935 2.245 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.680 0.085 ;
        RECT 0.495 0.085 0.665 1.285 ;
        RECT 2.055 0.085 2.225 1.285 ;
        RECT 3.385 0.085 3.555 1.285 ;
        RECT 2.605 0.615 2.775 1.435 ;
        RECT 4.165 0.615 4.335 1.285 ;
        RECT 5.605 0.615 5.775 1.285 ;
        RECT 7.165 0.615 7.335 2.675 ;
        RECT 2.395 1.435 2.775 1.765 ;
        RECT 2.605 1.765 2.775 2.335 ;
        RECT 6.495 1.855 6.995 2.025 ;
        RECT 0.495 2.170 0.665 3.985 ;
        RECT 2.605 2.335 6.995 2.505 ;
        RECT 2.605 2.505 2.775 3.550 ;
        RECT 2.945 2.675 7.335 2.845 ;
        RECT 7.165 2.845 7.335 3.550 ;
        RECT 4.885 3.220 5.055 3.985 ;
        RECT 0.000 3.985 7.680 4.155 ;
      LAYER met1 ;
        RECT 2.545 0.810 4.395 1.040 ;
        RECT 5.545 0.810 7.395 1.040 ;
        RECT 1.520 1.810 6.975 2.070 ;
  END
END bs_lsbufiso_1

END LIBRARY

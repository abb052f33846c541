VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_buf_2
  CLASS CORE ;
  FOREIGN bs_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.815 ;
    END
  END A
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
        RECT 2.555 0.615 2.725 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.840 0.085 ;
        RECT 0.245 0.085 0.415 1.285 ;
        RECT 1.575 0.085 1.745 1.285 ;
        RECT 3.135 0.085 3.305 1.285 ;
        RECT 1.025 0.615 1.195 1.515 ;
        RECT 1.025 1.515 1.480 1.685 ;
        RECT 1.025 1.685 1.195 3.520 ;
        RECT 0.245 2.170 0.415 3.985 ;
        RECT 1.575 2.170 1.745 3.985 ;
        RECT 3.135 2.170 3.305 3.985 ;
        RECT 0.000 3.985 3.840 4.155 ;
  END
END bs_buf_2

END LIBRARY

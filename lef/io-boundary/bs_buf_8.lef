VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_buf_8
  CLASS CORE ;
  FOREIGN bs_buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 4.070 ;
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
        RECT 7.835 0.615 8.005 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.120 0.085 ;
        RECT 0.245 0.085 0.415 1.285 ;
        RECT 1.805 0.085 1.975 1.285 ;
        RECT 2.355 0.085 2.525 1.285 ;
        RECT 3.915 0.085 4.085 1.285 ;
        RECT 5.475 0.085 5.645 1.285 ;
        RECT 7.035 0.085 7.205 1.285 ;
        RECT 8.595 0.085 8.765 1.285 ;
        RECT 1.025 0.615 1.195 1.515 ;
        RECT 1.025 1.515 2.260 1.685 ;
        RECT 1.025 1.685 1.195 3.520 ;
        RECT 0.245 2.170 0.415 3.985 ;
        RECT 1.805 2.170 1.975 3.985 ;
        RECT 2.355 2.170 2.525 3.985 ;
        RECT 3.915 2.170 4.085 3.985 ;
        RECT 5.475 2.170 5.645 3.985 ;
        RECT 7.035 2.170 7.205 3.985 ;
        RECT 8.595 2.170 8.765 3.985 ;
        RECT 0.000 3.985 9.120 4.155 ;
  END
END bs_buf_8

END LIBRARY

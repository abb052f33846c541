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
  SIZE 9.600 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.255 0.325 3.815 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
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
        RECT 0.000 3.830 9.600 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 0.615 5.125 3.515 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.600 0.085 ;
        RECT 0.505 0.085 0.675 1.285 ;
        RECT 2.065 0.085 2.235 1.285 ;
        RECT 2.615 0.085 2.785 1.285 ;
        RECT 4.175 0.085 4.345 1.285 ;
        RECT 5.735 0.085 5.905 1.285 ;
        RECT 7.295 0.085 7.465 1.285 ;
        RECT 8.855 0.085 9.025 1.285 ;
        RECT 1.285 0.615 1.455 1.515 ;
        RECT 1.285 1.515 2.520 1.685 ;
        RECT 1.285 1.685 1.455 3.520 ;
        RECT 0.505 2.170 0.675 3.985 ;
        RECT 2.065 2.170 2.235 3.985 ;
        RECT 2.615 2.170 2.785 3.985 ;
        RECT 4.175 2.170 4.345 3.985 ;
        RECT 5.735 2.170 5.905 3.985 ;
        RECT 7.295 2.170 7.465 3.985 ;
        RECT 8.855 2.170 9.025 3.985 ;
        RECT 0.000 3.985 9.600 4.155 ;
  END
END bs_buf_8

END LIBRARY

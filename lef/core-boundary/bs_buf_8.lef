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
  SIZE 5.760 BY 4.070 ;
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
        RECT 0.000 -0.240 5.760 0.240 ;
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
        RECT 0.000 3.830 5.760 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 0.465 5.125 3.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.760 0.085 ;
        RECT 0.565 0.085 0.735 1.135 ;
        RECT 1.425 0.085 1.595 1.135 ;
        RECT 1.945 0.085 2.115 1.135 ;
        RECT 2.805 0.085 2.975 1.135 ;
        RECT 3.665 0.085 3.835 1.135 ;
        RECT 4.525 0.085 4.695 1.135 ;
        RECT 5.385 0.085 5.555 1.135 ;
        RECT 0.995 0.465 1.165 1.465 ;
        RECT 0.995 1.465 1.880 1.635 ;
        RECT 0.995 1.635 1.165 3.600 ;
        RECT 0.565 2.590 0.735 3.985 ;
        RECT 1.425 2.590 1.595 3.985 ;
        RECT 1.945 2.590 2.115 3.985 ;
        RECT 2.805 2.590 2.975 3.985 ;
        RECT 3.665 2.590 3.835 3.985 ;
        RECT 4.525 2.590 4.695 3.985 ;
        RECT 5.385 2.590 5.555 3.985 ;
        RECT 0.000 3.985 5.760 4.155 ;
  END
END bs_buf_8

END LIBRARY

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
  SIZE 2.880 BY 4.070 ;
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
        RECT 2.075 0.465 2.245 3.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.880 0.085 ;
        RECT 0.695 0.085 0.865 0.850 ;
        RECT 1.645 0.085 1.815 1.135 ;
        RECT 2.505 0.085 2.675 1.135 ;
        RECT 1.125 0.520 1.295 1.465 ;
        RECT 1.125 1.465 1.580 1.635 ;
        RECT 1.125 1.635 1.295 3.605 ;
        RECT 1.645 2.590 1.815 3.985 ;
        RECT 2.505 2.590 2.675 3.985 ;
        RECT 0.695 2.935 0.865 3.985 ;
        RECT 0.000 3.985 2.880 4.155 ;
  END
END bs_buf_2

END LIBRARY

# Hand-written damaged LEF: pin D is on the x=0.24 track, but a li1 OBS strip touches its right side along its whole length (as if same-net li1 were left in OBS), so no mcon can land.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_damaged_1
  CLASS CORE ;
  FOREIGN bs_damaged_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.000 0.325 3.000 ;
    END
  END D
  PIN GOOD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.500 1.285 3.500 ;
    END
  END GOOD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.325 1.000 0.495 3.000 ;
  END
END bs_damaged_1

END LIBRARY

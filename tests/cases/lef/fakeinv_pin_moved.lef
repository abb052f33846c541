# Hand-damaged copy of the LEF of the test cell bs_fakeinv_1 (tests/test_lef.py):
# pin A moved 0.37 um up, from y 1.000..2.200 to 1.370..2.570 (still on its track, but off its li1.pin shape).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_fakeinv_1
  CLASS CORE ;
  FOREIGN bs_fakeinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.370 0.325 2.570 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.100 0.100 1.340 1.000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.000 1.630 4.260 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.500 0.805 3.500 ;
        RECT 0.805 3.300 1.285 3.500 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
        RECT 1.115 0.400 1.285 3.000 ;
        RECT 0.000 3.985 1.440 4.155 ;
      LAYER met1 ;
        RECT 0.900 1.500 1.300 1.800 ;
  END
END bs_fakeinv_1

END LIBRARY

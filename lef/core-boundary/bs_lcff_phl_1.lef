VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lcff_phl_1
  CLASS CORE ;
  FOREIGN bs_lcff_phl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.600 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 2.120 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 2.490 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.275 1.210 21.445 2.120 ;
    END
  END Q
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
        RECT 0.000 -0.240 21.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 21.600 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 21.600 0.085 ;
        RECT 4.475 0.085 4.645 1.170 ;
        RECT 6.395 0.085 6.565 0.850 ;
        RECT 8.315 0.085 8.485 0.850 ;
        RECT 11.195 0.085 11.365 1.170 ;
        RECT 13.595 0.085 13.765 1.170 ;
        RECT 17.435 0.085 17.605 0.850 ;
        RECT 19.355 0.085 19.525 1.135 ;
        RECT 20.315 0.465 20.485 1.380 ;
        RECT 2.555 0.470 2.725 1.170 ;
        RECT 3.515 0.470 3.685 1.750 ;
        RECT 3.995 0.470 4.165 1.715 ;
        RECT 5.435 0.470 5.605 0.850 ;
        RECT 7.835 0.470 8.005 3.550 ;
        RECT 9.275 0.470 9.445 1.170 ;
        RECT 14.555 0.470 14.725 1.750 ;
        RECT 15.035 0.470 15.205 1.715 ;
        RECT 16.955 0.470 17.125 1.715 ;
        RECT 17.915 0.470 18.085 1.715 ;
        RECT 19.835 0.470 20.005 1.715 ;
        RECT 1.595 0.500 1.765 1.380 ;
        RECT 10.235 0.500 10.405 1.170 ;
        RECT 12.155 0.500 12.325 1.170 ;
        RECT 7.355 0.520 7.525 1.010 ;
        RECT 18.395 0.520 18.565 1.010 ;
        RECT 8.795 0.840 8.965 3.600 ;
        RECT 9.755 0.840 9.925 1.715 ;
        RECT 11.675 0.840 11.845 3.520 ;
        RECT 14.075 0.840 14.245 1.715 ;
        RECT 15.515 0.840 15.685 3.550 ;
        RECT 15.995 0.840 16.165 1.715 ;
        RECT 1.115 1.210 1.285 2.120 ;
        RECT 12.635 1.210 12.805 1.715 ;
        RECT 17.435 1.210 17.605 3.600 ;
        RECT 2.075 1.385 2.245 3.600 ;
        RECT 2.555 1.385 2.725 2.120 ;
        RECT 5.915 1.385 6.085 1.750 ;
        RECT 6.395 1.385 6.565 1.750 ;
        RECT 6.875 1.385 7.045 1.750 ;
        RECT 9.275 1.385 9.445 1.750 ;
        RECT 10.235 1.385 10.405 2.120 ;
        RECT 10.715 1.385 10.885 2.120 ;
        RECT 12.155 1.385 12.325 2.490 ;
        RECT 13.115 1.385 13.285 1.750 ;
        RECT 1.595 1.580 1.765 3.550 ;
        RECT 13.595 1.580 13.765 3.550 ;
        RECT 3.995 1.950 4.165 3.550 ;
        RECT 12.635 2.170 12.805 3.600 ;
        RECT 10.715 2.590 10.885 3.985 ;
        RECT 16.475 2.590 16.645 3.985 ;
        RECT 3.035 3.220 3.205 3.985 ;
        RECT 4.955 3.220 5.125 3.985 ;
        RECT 14.555 3.220 14.725 3.985 ;
        RECT 0.000 3.985 21.600 4.155 ;
      LAYER met1 ;
        RECT 0.575 0.440 4.225 0.670 ;
        RECT 5.375 0.440 8.065 0.670 ;
        RECT 9.215 0.440 20.065 0.670 ;
        RECT 7.295 0.810 9.985 1.040 ;
        RECT 10.175 0.810 11.905 1.040 ;
        RECT 12.095 0.810 18.625 1.040 ;
        RECT 1.055 1.180 1.825 1.410 ;
        RECT 9.695 1.180 12.865 1.410 ;
        RECT 17.375 1.180 21.505 1.410 ;
        RECT 1.535 1.550 9.505 1.780 ;
        RECT 11.615 1.550 13.345 1.780 ;
        RECT 13.535 1.550 14.785 1.780 ;
        RECT 1.055 1.920 4.225 2.150 ;
        RECT 7.775 1.920 10.465 2.150 ;
        RECT 10.655 1.920 12.385 2.150 ;
        RECT 0.095 2.290 12.385 2.520 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 12.865 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_phl_1

END LIBRARY

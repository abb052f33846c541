VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lcff_slls_1
  CLASS CORE ;
  FOREIGN bs_lcff_slls_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 2.120 ;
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
        RECT 18.875 1.210 19.045 2.120 ;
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
        RECT 0.000 -0.240 19.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 19.200 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 19.200 0.085 ;
        RECT 2.555 0.085 2.725 0.850 ;
        RECT 4.955 0.085 5.125 0.850 ;
        RECT 8.315 0.085 8.485 0.850 ;
        RECT 11.195 0.085 11.365 1.170 ;
        RECT 15.035 0.085 15.205 0.850 ;
        RECT 16.955 0.085 17.125 1.135 ;
        RECT 17.915 0.465 18.085 2.120 ;
        RECT 1.595 0.470 1.765 3.605 ;
        RECT 3.515 0.470 3.685 3.605 ;
        RECT 5.435 0.470 5.605 1.715 ;
        RECT 6.875 0.470 7.045 1.715 ;
        RECT 7.355 0.470 7.525 1.715 ;
        RECT 8.795 0.470 8.965 1.010 ;
        RECT 9.275 0.470 9.445 1.170 ;
        RECT 12.155 0.470 12.325 2.490 ;
        RECT 14.555 0.470 14.725 1.715 ;
        RECT 15.995 0.470 16.165 0.850 ;
        RECT 17.435 0.470 17.605 1.715 ;
        RECT 10.235 0.500 10.405 1.750 ;
        RECT 13.115 0.500 13.285 1.750 ;
        RECT 5.915 0.520 6.085 1.010 ;
        RECT 14.075 0.520 14.245 1.010 ;
        RECT 3.995 0.840 4.165 1.750 ;
        RECT 7.835 0.840 8.005 2.120 ;
        RECT 10.715 0.840 10.885 2.120 ;
        RECT 15.515 0.840 15.685 1.715 ;
        RECT 2.075 1.210 2.245 1.715 ;
        RECT 4.955 1.210 5.125 2.490 ;
        RECT 8.315 1.210 8.485 3.550 ;
        RECT 12.635 1.210 12.805 1.715 ;
        RECT 14.075 1.210 14.245 2.120 ;
        RECT 4.475 1.385 4.645 2.490 ;
        RECT 5.915 1.385 6.085 2.120 ;
        RECT 8.795 1.385 8.965 1.750 ;
        RECT 9.275 1.385 9.445 2.120 ;
        RECT 9.755 1.385 9.925 2.120 ;
        RECT 11.195 1.385 11.365 2.120 ;
        RECT 7.355 1.950 7.525 3.605 ;
        RECT 10.235 1.950 10.405 2.490 ;
        RECT 12.635 1.950 12.805 3.550 ;
        RECT 14.555 1.950 14.725 3.600 ;
        RECT 10.715 2.320 10.885 3.550 ;
        RECT 13.595 2.590 13.765 3.985 ;
        RECT 2.555 2.935 2.725 3.605 ;
        RECT 6.395 2.935 6.565 3.605 ;
        RECT 9.755 3.220 9.925 3.600 ;
        RECT 11.675 3.220 11.845 3.985 ;
        RECT 0.000 3.985 19.200 4.155 ;
      LAYER met1 ;
        RECT 3.455 0.440 7.105 0.670 ;
        RECT 7.295 0.440 9.025 0.670 ;
        RECT 9.215 0.440 17.665 0.670 ;
        RECT 1.535 0.810 4.225 1.040 ;
        RECT 5.855 0.810 8.065 1.040 ;
        RECT 8.735 0.810 10.945 1.040 ;
        RECT 12.095 0.810 15.745 1.040 ;
        RECT 0.575 1.180 5.185 1.410 ;
        RECT 6.815 1.180 12.865 1.410 ;
        RECT 14.015 1.180 14.785 1.410 ;
        RECT 17.855 1.180 19.105 1.410 ;
        RECT 3.935 1.550 9.025 1.780 ;
        RECT 10.175 1.550 13.345 1.780 ;
        RECT 4.415 1.920 6.145 2.150 ;
        RECT 7.295 1.920 9.985 2.150 ;
        RECT 10.175 1.920 10.945 2.150 ;
        RECT 11.135 1.920 14.305 2.150 ;
        RECT 14.495 1.920 18.145 2.150 ;
        RECT 0.095 2.290 4.705 2.520 ;
        RECT 4.895 2.290 10.465 2.520 ;
        RECT 10.655 2.290 12.385 2.520 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 9.985 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_slls_1

END LIBRARY

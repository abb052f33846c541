VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lcff_cpn_2
  CLASS CORE ;
  FOREIGN bs_lcff_cpn_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 26.400 BY 4.070 ;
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
        RECT 26.075 1.210 26.245 2.120 ;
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
        RECT 0.000 -0.240 26.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 26.400 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 26.400 0.085 ;
        RECT 3.515 0.085 3.685 0.850 ;
        RECT 6.395 0.085 6.565 0.850 ;
        RECT 10.715 0.085 10.885 1.715 ;
        RECT 13.595 0.085 13.765 1.170 ;
        RECT 17.435 0.085 17.605 1.170 ;
        RECT 18.395 0.085 18.565 0.850 ;
        RECT 22.235 0.085 22.405 0.850 ;
        RECT 23.195 0.085 23.365 1.135 ;
        RECT 25.115 0.085 25.285 1.135 ;
        RECT 24.155 0.465 24.325 1.380 ;
        RECT 1.595 0.470 1.765 3.550 ;
        RECT 2.075 0.470 2.245 1.715 ;
        RECT 2.555 0.470 2.725 1.715 ;
        RECT 8.315 0.470 8.485 3.550 ;
        RECT 9.275 0.470 9.445 1.715 ;
        RECT 12.155 0.470 12.325 1.715 ;
        RECT 15.035 0.470 15.205 1.715 ;
        RECT 15.515 0.470 15.685 2.120 ;
        RECT 18.875 0.470 19.045 3.550 ;
        RECT 22.715 0.470 22.885 3.600 ;
        RECT 11.675 0.500 11.845 2.120 ;
        RECT 16.475 0.500 16.645 2.490 ;
        RECT 4.475 0.520 4.645 1.010 ;
        RECT 5.435 0.520 5.605 1.380 ;
        RECT 7.355 0.520 7.525 1.750 ;
        RECT 19.355 0.520 19.525 1.010 ;
        RECT 20.315 0.520 20.485 2.120 ;
        RECT 3.035 0.840 3.205 1.715 ;
        RECT 3.995 0.840 4.165 1.715 ;
        RECT 4.955 0.840 5.125 1.750 ;
        RECT 6.875 0.840 7.045 2.490 ;
        RECT 8.795 0.840 8.965 1.715 ;
        RECT 10.235 0.840 10.405 1.715 ;
        RECT 17.915 0.840 18.085 3.550 ;
        RECT 4.475 1.210 4.645 3.605 ;
        RECT 9.755 1.210 9.925 1.715 ;
        RECT 12.635 1.210 12.805 1.715 ;
        RECT 14.555 1.210 14.725 1.715 ;
        RECT 5.915 1.385 6.085 1.750 ;
        RECT 13.115 1.385 13.285 1.750 ;
        RECT 13.595 1.385 13.765 2.490 ;
        RECT 14.075 1.385 14.245 1.750 ;
        RECT 16.955 1.385 17.125 2.120 ;
        RECT 17.435 1.385 17.605 2.120 ;
        RECT 19.835 1.385 20.005 2.490 ;
        RECT 21.275 1.385 21.445 2.490 ;
        RECT 22.235 1.385 22.405 2.490 ;
        RECT 23.195 1.385 23.365 2.490 ;
        RECT 23.675 1.385 23.845 1.750 ;
        RECT 24.635 1.385 24.805 2.490 ;
        RECT 3.515 1.580 3.685 3.550 ;
        RECT 6.395 1.580 6.565 3.600 ;
        RECT 14.075 1.950 14.245 3.520 ;
        RECT 12.635 2.170 12.805 3.985 ;
        RECT 15.035 2.170 15.205 3.520 ;
        RECT 15.995 2.170 16.165 3.985 ;
        RECT 7.355 2.590 7.525 3.600 ;
        RECT 21.755 2.590 21.925 3.985 ;
        RECT 23.675 2.590 23.845 3.985 ;
        RECT 5.435 2.935 5.605 3.605 ;
        RECT 2.555 3.220 2.725 3.600 ;
        RECT 11.675 3.220 11.845 3.985 ;
        RECT 16.955 3.220 17.125 3.985 ;
        RECT 20.795 3.220 20.965 3.985 ;
        RECT 0.000 3.985 26.400 4.155 ;
      LAYER met1 ;
        RECT 2.015 0.440 15.265 0.670 ;
        RECT 22.655 0.440 24.385 0.670 ;
        RECT 1.535 0.810 4.225 1.040 ;
        RECT 4.415 0.810 5.185 1.040 ;
        RECT 6.815 0.810 9.025 1.040 ;
        RECT 10.175 0.810 19.585 1.040 ;
        RECT 0.575 1.180 2.305 1.410 ;
        RECT 4.415 1.180 14.785 1.410 ;
        RECT 24.095 1.180 26.305 1.410 ;
        RECT 3.455 1.550 6.145 1.780 ;
        RECT 6.335 1.550 14.305 1.780 ;
        RECT 23.135 1.550 23.905 1.780 ;
        RECT 11.615 1.920 20.545 2.150 ;
        RECT 0.095 2.290 7.105 2.520 ;
        RECT 8.255 2.290 13.825 2.520 ;
        RECT 14.975 2.290 24.865 2.520 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 7.585 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_2

END LIBRARY

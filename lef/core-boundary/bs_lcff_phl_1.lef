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
  SIZE 26.880 BY 4.070 ;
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
        RECT 0.155 0.840 0.325 2.120 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 26.555 0.840 26.725 2.120 ;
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
        RECT 0.000 -0.240 26.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 26.880 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 26.880 0.085 ;
        RECT 2.555 0.085 2.725 0.850 ;
        RECT 4.475 0.085 4.645 1.170 ;
        RECT 6.395 0.085 6.565 1.170 ;
        RECT 8.315 0.085 8.485 0.850 ;
        RECT 10.235 0.085 10.405 0.850 ;
        RECT 13.115 0.085 13.285 1.170 ;
        RECT 15.515 0.085 15.685 1.170 ;
        RECT 20.795 0.085 20.965 0.850 ;
        RECT 23.675 0.085 23.845 1.135 ;
        RECT 24.635 0.085 24.805 1.135 ;
        RECT 22.715 0.465 22.885 1.380 ;
        RECT 25.595 0.465 25.765 1.135 ;
        RECT 1.595 0.470 1.765 3.605 ;
        RECT 3.515 0.470 3.685 3.550 ;
        RECT 3.995 0.470 4.165 1.715 ;
        RECT 5.435 0.470 5.605 1.170 ;
        RECT 7.835 0.470 8.005 2.120 ;
        RECT 9.755 0.470 9.925 1.715 ;
        RECT 10.715 0.470 10.885 2.860 ;
        RECT 11.195 0.470 11.365 1.170 ;
        RECT 12.155 0.470 12.325 3.600 ;
        RECT 17.435 0.470 17.605 2.860 ;
        RECT 17.915 0.470 18.085 0.850 ;
        RECT 19.355 0.470 19.525 1.750 ;
        RECT 21.755 0.470 21.925 0.850 ;
        RECT 23.195 0.470 23.365 1.715 ;
        RECT 14.075 0.500 14.245 1.750 ;
        RECT 16.955 0.500 17.125 1.750 ;
        RECT 7.355 0.520 7.525 2.490 ;
        RECT 9.275 0.520 9.445 2.490 ;
        RECT 12.635 0.840 12.805 1.715 ;
        RECT 13.595 0.840 13.765 1.715 ;
        RECT 22.235 0.840 22.405 3.600 ;
        RECT 2.075 1.210 2.245 1.715 ;
        RECT 5.915 1.210 6.085 1.715 ;
        RECT 18.875 1.210 19.045 3.600 ;
        RECT 21.755 1.210 21.925 1.715 ;
        RECT 25.115 1.210 25.285 1.715 ;
        RECT 4.475 1.385 4.645 2.120 ;
        RECT 5.435 1.385 5.605 1.750 ;
        RECT 8.795 1.385 8.965 2.120 ;
        RECT 10.235 1.385 10.405 2.120 ;
        RECT 11.675 1.385 11.845 2.490 ;
        RECT 14.555 1.385 14.725 2.490 ;
        RECT 15.035 1.385 15.205 2.120 ;
        RECT 15.515 1.385 15.685 1.750 ;
        RECT 15.995 1.385 16.165 2.120 ;
        RECT 16.475 1.385 16.645 2.490 ;
        RECT 21.275 1.385 21.445 2.860 ;
        RECT 17.915 1.580 18.085 3.605 ;
        RECT 5.915 1.950 6.085 3.550 ;
        RECT 14.075 1.950 14.245 3.600 ;
        RECT 8.795 2.320 8.965 3.550 ;
        RECT 9.755 2.320 9.925 3.600 ;
        RECT 11.195 2.590 11.365 3.985 ;
        RECT 13.115 2.590 13.285 3.600 ;
        RECT 19.835 2.590 20.005 3.985 ;
        RECT 20.795 2.590 20.965 3.985 ;
        RECT 15.035 2.690 15.205 3.550 ;
        RECT 2.555 2.935 2.725 3.605 ;
        RECT 16.955 2.935 17.125 3.985 ;
        RECT 4.955 3.220 5.125 3.985 ;
        RECT 6.875 3.220 7.045 3.985 ;
        RECT 15.995 3.220 16.165 3.985 ;
        RECT 0.000 3.985 26.880 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 4.225 0.670 ;
        RECT 5.375 0.440 8.065 0.670 ;
        RECT 9.695 0.440 10.945 0.670 ;
        RECT 11.135 0.440 18.145 0.670 ;
        RECT 19.295 0.440 23.425 0.670 ;
        RECT 0.095 0.810 13.825 1.040 ;
        RECT 22.175 0.810 26.785 1.040 ;
        RECT 0.575 1.180 6.145 1.410 ;
        RECT 18.815 1.180 25.345 1.410 ;
        RECT 3.455 1.550 5.665 1.780 ;
        RECT 14.015 1.550 19.585 1.780 ;
        RECT 4.415 1.920 10.465 2.150 ;
        RECT 12.095 1.920 16.225 2.150 ;
        RECT 7.295 2.290 9.025 2.520 ;
        RECT 9.215 2.290 16.705 2.520 ;
        RECT 8.735 2.660 10.945 2.890 ;
        RECT 14.975 2.660 21.505 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 13.345 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_phl_1

END LIBRARY

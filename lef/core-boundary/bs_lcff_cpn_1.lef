VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lcff_cpn_1
  CLASS CORE ;
  FOREIGN bs_lcff_cpn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 2.860 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 2.120 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 25.115 1.210 25.285 2.120 ;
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
        RECT 0.000 -0.240 25.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 25.440 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 25.440 0.085 ;
        RECT 4.475 0.085 4.645 1.170 ;
        RECT 10.715 0.085 10.885 1.715 ;
        RECT 16.475 0.085 16.645 0.850 ;
        RECT 18.395 0.085 18.565 0.850 ;
        RECT 22.235 0.085 22.405 0.850 ;
        RECT 23.195 0.085 23.365 1.135 ;
        RECT 24.155 0.465 24.325 1.380 ;
        RECT 1.595 0.470 1.765 3.550 ;
        RECT 2.555 0.470 2.725 1.170 ;
        RECT 3.995 0.470 4.165 1.715 ;
        RECT 4.955 0.470 5.125 1.715 ;
        RECT 6.395 0.470 6.565 1.170 ;
        RECT 8.795 0.470 8.965 1.715 ;
        RECT 9.755 0.470 9.925 1.715 ;
        RECT 11.675 0.470 11.845 1.715 ;
        RECT 12.635 0.470 12.805 1.170 ;
        RECT 13.115 0.470 13.285 3.520 ;
        RECT 15.995 0.470 16.165 3.550 ;
        RECT 17.435 0.470 17.605 0.850 ;
        RECT 18.875 0.470 19.045 3.550 ;
        RECT 19.835 0.470 20.005 1.715 ;
        RECT 21.275 0.470 21.445 1.715 ;
        RECT 22.715 0.470 22.885 3.600 ;
        RECT 3.515 0.500 3.685 1.170 ;
        RECT 5.435 0.500 5.605 1.170 ;
        RECT 7.355 0.500 7.525 3.230 ;
        RECT 8.315 0.500 8.485 1.750 ;
        RECT 13.595 0.520 13.765 1.010 ;
        RECT 19.355 0.520 19.525 2.860 ;
        RECT 20.315 0.520 20.485 1.380 ;
        RECT 3.035 0.840 3.205 2.120 ;
        RECT 5.915 0.840 6.085 2.120 ;
        RECT 7.835 0.840 8.005 3.550 ;
        RECT 14.075 0.840 14.245 3.550 ;
        RECT 9.275 1.210 9.445 2.860 ;
        RECT 12.155 1.210 12.325 1.715 ;
        RECT 16.475 1.210 16.645 1.715 ;
        RECT 17.435 1.210 17.605 1.715 ;
        RECT 17.915 1.210 18.085 1.715 ;
        RECT 22.235 1.210 22.405 1.715 ;
        RECT 23.675 1.210 23.845 1.715 ;
        RECT 2.075 1.385 2.245 3.600 ;
        RECT 2.555 1.385 2.725 2.120 ;
        RECT 3.515 1.385 3.685 2.490 ;
        RECT 5.435 1.385 5.605 3.230 ;
        RECT 6.395 1.385 6.565 2.120 ;
        RECT 6.875 1.385 7.045 1.750 ;
        RECT 10.235 1.385 10.405 2.860 ;
        RECT 11.195 1.385 11.365 2.120 ;
        RECT 12.635 1.385 12.805 1.750 ;
        RECT 14.555 1.385 14.725 2.490 ;
        RECT 15.035 1.385 15.205 2.490 ;
        RECT 3.995 1.950 4.165 3.550 ;
        RECT 4.955 1.950 5.125 3.550 ;
        RECT 12.155 2.170 12.325 3.985 ;
        RECT 21.755 2.590 21.925 3.985 ;
        RECT 17.915 2.690 18.085 3.550 ;
        RECT 6.875 3.060 7.045 3.550 ;
        RECT 3.035 3.220 3.205 3.985 ;
        RECT 5.915 3.220 6.085 3.985 ;
        RECT 11.195 3.220 11.365 3.985 ;
        RECT 15.035 3.220 15.205 3.985 ;
        RECT 16.955 3.220 17.125 3.985 ;
        RECT 20.795 3.220 20.965 3.985 ;
        RECT 0.000 3.985 25.440 4.155 ;
      LAYER met1 ;
        RECT 0.575 0.440 4.225 0.670 ;
        RECT 4.895 0.440 9.025 0.670 ;
        RECT 9.695 0.440 11.905 0.670 ;
        RECT 12.575 0.440 13.345 0.670 ;
        RECT 15.935 0.440 21.505 0.670 ;
        RECT 22.655 0.440 24.385 0.670 ;
        RECT 2.975 0.810 3.745 1.040 ;
        RECT 5.375 0.810 6.145 1.040 ;
        RECT 7.775 0.810 8.545 1.040 ;
        RECT 11.615 0.810 14.305 1.040 ;
        RECT 0.095 1.180 5.185 1.410 ;
        RECT 9.215 1.180 12.385 1.410 ;
        RECT 13.055 1.180 20.545 1.410 ;
        RECT 21.215 1.180 23.905 1.410 ;
        RECT 24.095 1.180 25.345 1.410 ;
        RECT 2.015 1.550 7.105 1.780 ;
        RECT 8.255 1.550 12.865 1.780 ;
        RECT 2.495 1.920 4.225 2.150 ;
        RECT 4.895 1.920 11.425 2.150 ;
        RECT 1.535 2.290 15.265 2.520 ;
        RECT 0.575 2.660 9.505 2.890 ;
        RECT 10.175 2.660 19.585 2.890 ;
        RECT 5.375 3.030 7.585 3.260 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 2.305 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_1

END LIBRARY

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
  SIZE 37.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 2.490 ;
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
        RECT 37.595 1.210 37.765 2.120 ;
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
        RECT 0.000 -0.240 37.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 37.920 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 37.920 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 4.955 0.085 5.125 1.245 ;
        RECT 7.355 0.085 7.525 1.245 ;
        RECT 10.235 0.085 10.405 0.950 ;
        RECT 12.155 0.085 12.325 0.950 ;
        RECT 15.995 0.085 16.165 1.245 ;
        RECT 20.795 0.085 20.965 1.245 ;
        RECT 26.075 0.085 26.245 1.245 ;
        RECT 31.835 0.085 32.005 0.950 ;
        RECT 34.715 0.085 34.885 1.245 ;
        RECT 35.675 0.085 35.845 1.245 ;
        RECT 1.595 0.470 1.765 3.520 ;
        RECT 3.515 0.470 3.685 3.550 ;
        RECT 3.995 0.470 4.165 1.765 ;
        RECT 5.915 0.470 6.085 1.245 ;
        RECT 8.315 0.470 8.485 2.120 ;
        RECT 11.195 0.470 11.365 2.490 ;
        RECT 14.075 0.470 14.245 1.765 ;
        RECT 17.915 0.470 18.085 1.765 ;
        RECT 19.835 0.470 20.005 1.765 ;
        RECT 21.755 0.470 21.925 3.520 ;
        RECT 25.595 0.470 25.765 1.765 ;
        RECT 28.955 0.470 29.125 3.555 ;
        RECT 31.355 0.470 31.525 1.765 ;
        RECT 33.755 0.470 33.925 1.245 ;
        RECT 36.155 0.470 36.325 1.765 ;
        RECT 13.115 0.575 13.285 1.245 ;
        RECT 14.555 0.575 14.725 2.120 ;
        RECT 16.955 0.575 17.125 1.245 ;
        RECT 23.195 0.575 23.365 1.245 ;
        RECT 36.635 0.575 36.805 1.380 ;
        RECT 9.275 0.620 9.445 1.010 ;
        RECT 27.035 0.620 27.205 2.490 ;
        RECT 32.795 0.620 32.965 1.010 ;
        RECT 6.875 0.840 7.045 1.765 ;
        RECT 7.835 0.840 8.005 2.490 ;
        RECT 11.675 0.840 11.845 1.765 ;
        RECT 15.515 0.840 15.685 2.490 ;
        RECT 24.635 0.840 24.805 1.765 ;
        RECT 27.995 0.840 28.165 3.555 ;
        RECT 29.435 0.840 29.605 1.765 ;
        RECT 34.235 0.840 34.405 1.765 ;
        RECT 15.035 1.210 15.205 1.765 ;
        RECT 22.715 1.210 22.885 1.765 ;
        RECT 23.675 1.210 23.845 1.765 ;
        RECT 31.835 1.210 32.005 3.520 ;
        RECT 2.075 1.435 2.245 2.490 ;
        RECT 4.955 1.435 5.125 2.120 ;
        RECT 5.915 1.435 6.085 1.765 ;
        RECT 9.275 1.435 9.445 2.120 ;
        RECT 9.755 1.435 9.925 2.120 ;
        RECT 10.715 1.435 10.885 2.120 ;
        RECT 12.155 1.435 12.325 2.120 ;
        RECT 13.115 1.435 13.285 2.860 ;
        RECT 15.995 1.435 16.165 1.765 ;
        RECT 16.955 1.435 17.125 1.765 ;
        RECT 18.875 1.435 19.045 1.765 ;
        RECT 20.795 1.435 20.965 1.765 ;
        RECT 27.515 1.435 27.685 2.490 ;
        RECT 32.315 1.435 32.485 2.490 ;
        RECT 6.875 1.950 7.045 3.550 ;
        RECT 15.035 1.950 15.205 3.520 ;
        RECT 17.915 1.950 18.085 3.520 ;
        RECT 2.555 2.170 2.725 3.600 ;
        RECT 11.675 2.170 11.845 3.520 ;
        RECT 14.075 2.170 14.245 3.985 ;
        RECT 16.475 2.170 16.645 3.600 ;
        RECT 19.835 2.170 20.005 3.600 ;
        RECT 30.875 2.170 31.045 3.985 ;
        RECT 22.715 2.320 22.885 3.550 ;
        RECT 10.715 2.690 10.885 3.550 ;
        RECT 27.035 2.885 27.205 3.985 ;
        RECT 29.915 2.885 30.085 3.985 ;
        RECT 5.435 3.220 5.605 3.985 ;
        RECT 7.835 3.220 8.005 3.985 ;
        RECT 26.075 3.220 26.245 3.985 ;
        RECT 0.000 3.985 37.920 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 4.225 0.670 ;
        RECT 5.855 0.440 8.545 0.670 ;
        RECT 11.135 0.440 18.145 0.670 ;
        RECT 19.775 0.440 25.825 0.670 ;
        RECT 28.895 0.440 36.385 0.670 ;
        RECT 6.815 0.810 8.065 1.040 ;
        RECT 9.215 0.810 11.905 1.040 ;
        RECT 13.055 0.810 15.745 1.040 ;
        RECT 16.895 0.810 34.465 1.040 ;
        RECT 0.095 1.180 15.265 1.410 ;
        RECT 17.855 1.180 23.905 1.410 ;
        RECT 31.775 1.180 37.825 1.410 ;
        RECT 3.455 1.550 6.145 1.780 ;
        RECT 11.615 1.550 13.345 1.780 ;
        RECT 14.975 1.550 21.025 1.780 ;
        RECT 4.895 1.920 12.385 2.150 ;
        RECT 14.495 1.920 21.985 2.150 ;
        RECT 0.575 2.290 8.065 2.520 ;
        RECT 11.135 2.290 11.905 2.520 ;
        RECT 15.455 2.290 32.545 2.520 ;
        RECT 10.655 2.660 13.345 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 20.065 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_phl_1

END LIBRARY

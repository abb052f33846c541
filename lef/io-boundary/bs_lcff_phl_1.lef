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
  SIZE 28.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 2.120 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 2.860 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 28.475 1.210 28.645 2.120 ;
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
        RECT 0.000 -0.240 28.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 28.800 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 28.800 0.085 ;
        RECT 4.475 0.085 4.645 1.245 ;
        RECT 6.395 0.085 6.565 0.950 ;
        RECT 8.315 0.085 8.485 0.950 ;
        RECT 11.675 0.085 11.845 1.245 ;
        RECT 14.555 0.085 14.725 1.245 ;
        RECT 23.675 0.085 23.845 0.950 ;
        RECT 25.595 0.085 25.765 1.245 ;
        RECT 1.595 0.470 1.765 1.245 ;
        RECT 3.035 0.470 3.205 1.765 ;
        RECT 5.435 0.470 5.605 0.950 ;
        RECT 7.835 0.470 8.005 2.490 ;
        RECT 9.275 0.470 9.445 1.245 ;
        RECT 18.875 0.470 19.045 0.950 ;
        RECT 22.235 0.470 22.405 3.550 ;
        RECT 24.155 0.470 24.325 1.765 ;
        RECT 27.035 0.470 27.205 1.245 ;
        RECT 27.515 0.470 27.685 3.520 ;
        RECT 2.555 0.575 2.725 1.245 ;
        RECT 3.515 0.575 3.685 1.750 ;
        RECT 10.235 0.575 10.405 1.380 ;
        RECT 12.635 0.575 12.805 1.245 ;
        RECT 17.915 0.575 18.085 1.245 ;
        RECT 7.355 0.620 7.525 1.010 ;
        RECT 24.635 0.620 24.805 1.010 ;
        RECT 3.995 0.840 4.165 1.765 ;
        RECT 9.755 0.840 9.925 2.120 ;
        RECT 21.275 0.840 21.445 1.765 ;
        RECT 23.195 0.840 23.365 1.765 ;
        RECT 25.115 0.840 25.285 3.550 ;
        RECT 7.355 1.210 7.525 3.550 ;
        RECT 14.075 1.210 14.245 1.765 ;
        RECT 15.035 1.210 15.205 1.765 ;
        RECT 19.355 1.210 19.525 3.520 ;
        RECT 24.635 1.210 24.805 1.765 ;
        RECT 26.075 1.210 26.245 1.765 ;
        RECT 2.075 1.435 2.245 3.600 ;
        RECT 5.915 1.435 6.085 1.765 ;
        RECT 6.875 1.435 7.045 1.765 ;
        RECT 10.715 1.435 10.885 2.860 ;
        RECT 11.675 1.435 11.845 1.765 ;
        RECT 13.115 1.435 13.285 2.120 ;
        RECT 15.995 1.435 16.165 1.765 ;
        RECT 16.955 1.435 17.125 2.120 ;
        RECT 17.915 1.435 18.085 2.490 ;
        RECT 19.835 1.435 20.005 2.860 ;
        RECT 20.795 1.435 20.965 2.860 ;
        RECT 27.035 1.435 27.205 1.765 ;
        RECT 1.595 1.580 1.765 3.550 ;
        RECT 15.035 1.950 15.205 3.520 ;
        RECT 21.275 1.950 21.445 3.520 ;
        RECT 18.395 2.170 18.565 3.985 ;
        RECT 20.315 2.170 20.485 3.600 ;
        RECT 26.075 2.170 26.245 3.985 ;
        RECT 14.075 2.320 14.245 3.550 ;
        RECT 4.475 3.220 4.645 3.985 ;
        RECT 8.315 3.220 8.485 3.985 ;
        RECT 24.155 3.220 24.325 3.985 ;
        RECT 0.000 3.985 28.800 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 3.265 0.670 ;
        RECT 5.375 0.440 8.065 0.670 ;
        RECT 9.215 0.440 24.385 0.670 ;
        RECT 26.975 0.440 27.745 0.670 ;
        RECT 0.575 0.810 4.225 1.040 ;
        RECT 7.295 0.810 9.985 1.040 ;
        RECT 12.575 0.810 25.345 1.040 ;
        RECT 2.975 1.180 7.585 1.410 ;
        RECT 10.175 1.180 19.585 1.410 ;
        RECT 24.095 1.180 26.305 1.410 ;
        RECT 27.455 1.180 28.705 1.410 ;
        RECT 1.535 1.550 16.225 1.780 ;
        RECT 26.015 1.550 27.265 1.780 ;
        RECT 9.695 1.920 17.185 2.150 ;
        RECT 19.295 1.920 21.505 2.150 ;
        RECT 7.775 2.290 18.145 2.520 ;
        RECT 0.095 2.660 21.025 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 20.545 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_phl_1

END LIBRARY

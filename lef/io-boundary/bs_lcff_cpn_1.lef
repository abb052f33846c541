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
  SIZE 35.520 BY 4.070 ;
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
        RECT 0.155 1.210 0.325 2.120 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 35.195 1.210 35.365 2.120 ;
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
        RECT 0.000 -0.240 35.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 35.520 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 35.520 0.085 ;
        RECT 5.435 0.085 5.605 1.245 ;
        RECT 12.635 0.085 12.805 1.765 ;
        RECT 15.035 0.085 15.205 1.245 ;
        RECT 24.635 0.085 24.805 0.950 ;
        RECT 26.555 0.085 26.725 0.950 ;
        RECT 32.315 0.085 32.485 0.950 ;
        RECT 33.275 0.085 33.445 1.245 ;
        RECT 1.595 0.470 1.765 3.550 ;
        RECT 3.035 0.470 3.205 1.245 ;
        RECT 4.955 0.470 5.125 1.765 ;
        RECT 11.675 0.470 11.845 1.765 ;
        RECT 13.595 0.470 13.765 1.765 ;
        RECT 16.475 0.470 16.645 1.765 ;
        RECT 19.355 0.470 19.525 3.550 ;
        RECT 19.835 0.470 20.005 0.950 ;
        RECT 21.275 0.470 21.445 3.600 ;
        RECT 25.595 0.470 25.765 1.380 ;
        RECT 3.995 0.575 4.165 1.245 ;
        RECT 6.875 0.575 7.045 1.245 ;
        RECT 7.835 0.575 8.005 1.245 ;
        RECT 9.275 0.575 9.445 2.490 ;
        RECT 10.235 0.575 10.405 2.490 ;
        RECT 18.875 0.575 19.045 2.120 ;
        RECT 34.235 0.575 34.405 2.120 ;
        RECT 27.515 0.620 27.685 1.010 ;
        RECT 28.475 0.620 28.645 2.120 ;
        RECT 3.515 0.840 3.685 2.120 ;
        RECT 6.395 0.840 6.565 2.120 ;
        RECT 7.355 0.840 7.525 1.380 ;
        RECT 8.315 0.840 8.485 2.860 ;
        RECT 8.795 0.840 8.965 1.765 ;
        RECT 9.755 0.840 9.925 3.550 ;
        RECT 18.395 0.840 18.565 1.765 ;
        RECT 23.195 0.840 23.365 3.600 ;
        RECT 5.915 1.210 6.085 1.765 ;
        RECT 10.715 1.210 10.885 1.765 ;
        RECT 14.555 1.210 14.725 1.765 ;
        RECT 26.555 1.210 26.725 1.765 ;
        RECT 29.915 1.210 30.085 1.765 ;
        RECT 30.395 1.210 30.565 1.765 ;
        RECT 33.755 1.210 33.925 1.765 ;
        RECT 2.075 1.435 2.245 3.600 ;
        RECT 3.035 1.435 3.205 2.120 ;
        RECT 3.995 1.435 4.165 1.765 ;
        RECT 6.875 1.435 7.045 2.490 ;
        RECT 7.835 1.435 8.005 2.120 ;
        RECT 15.515 1.435 15.685 2.120 ;
        RECT 17.435 1.435 17.605 2.490 ;
        RECT 19.835 1.435 20.005 1.765 ;
        RECT 21.755 1.435 21.925 2.120 ;
        RECT 22.235 1.435 22.405 1.765 ;
        RECT 22.715 1.435 22.885 2.120 ;
        RECT 26.075 1.435 26.245 2.120 ;
        RECT 27.035 1.435 27.205 2.120 ;
        RECT 4.955 1.950 5.125 3.550 ;
        RECT 5.915 1.950 6.085 3.550 ;
        RECT 18.395 1.950 18.565 3.520 ;
        RECT 24.155 1.950 24.325 3.550 ;
        RECT 30.395 1.950 30.565 3.520 ;
        RECT 16.475 2.170 16.645 3.985 ;
        RECT 29.435 2.170 29.605 3.985 ;
        RECT 8.795 2.320 8.965 3.550 ;
        RECT 22.235 2.590 22.405 3.985 ;
        RECT 3.515 3.220 3.685 3.985 ;
        RECT 7.355 3.220 7.525 3.985 ;
        RECT 15.515 3.220 15.685 3.985 ;
        RECT 20.315 3.220 20.485 3.985 ;
        RECT 28.475 3.220 28.645 3.985 ;
        RECT 0.000 3.985 35.520 4.155 ;
      LAYER met1 ;
        RECT 0.575 0.440 11.905 0.670 ;
        RECT 13.535 0.440 20.065 0.670 ;
        RECT 21.215 0.440 25.825 0.670 ;
        RECT 3.455 0.810 4.225 1.040 ;
        RECT 6.335 0.810 7.105 1.040 ;
        RECT 7.295 0.810 8.065 1.040 ;
        RECT 8.255 0.810 9.025 1.040 ;
        RECT 9.695 0.810 10.465 1.040 ;
        RECT 11.615 0.810 18.625 1.040 ;
        RECT 23.135 0.810 27.745 1.040 ;
        RECT 0.095 1.180 10.945 1.410 ;
        RECT 14.495 1.180 23.425 1.410 ;
        RECT 25.535 1.180 33.985 1.410 ;
        RECT 34.175 1.180 35.425 1.410 ;
        RECT 1.535 1.550 22.465 1.780 ;
        RECT 2.975 1.920 5.185 2.150 ;
        RECT 5.855 1.920 15.745 2.150 ;
        RECT 18.335 1.920 28.705 2.150 ;
        RECT 30.335 1.920 34.465 2.150 ;
        RECT 6.815 2.290 9.505 2.520 ;
        RECT 10.175 2.290 17.665 2.520 ;
        RECT 2.015 2.660 8.545 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 2.305 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_1

END LIBRARY

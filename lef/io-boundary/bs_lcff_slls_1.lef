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
  SIZE 30.240 BY 4.070 ;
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
        RECT 0.155 0.840 0.325 2.490 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 29.915 1.580 30.085 2.860 ;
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
        RECT 0.000 -0.240 30.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 30.240 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 30.240 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 7.355 0.085 7.525 1.245 ;
        RECT 12.635 0.085 12.805 1.245 ;
        RECT 19.355 0.085 19.525 1.245 ;
        RECT 26.075 0.085 26.245 0.950 ;
        RECT 27.995 0.085 28.165 1.245 ;
        RECT 1.595 0.470 1.765 3.520 ;
        RECT 2.075 0.470 2.245 1.765 ;
        RECT 3.035 0.470 3.205 1.765 ;
        RECT 4.955 0.470 5.125 1.765 ;
        RECT 5.435 0.470 5.605 1.245 ;
        RECT 8.795 0.470 8.965 1.245 ;
        RECT 10.715 0.470 10.885 1.765 ;
        RECT 11.195 0.470 11.365 1.245 ;
        RECT 14.555 0.470 14.725 1.245 ;
        RECT 15.515 0.470 15.685 3.520 ;
        RECT 17.435 0.470 17.605 1.245 ;
        RECT 21.755 0.470 21.925 1.245 ;
        RECT 24.155 0.470 24.325 1.245 ;
        RECT 3.515 0.575 3.685 1.245 ;
        RECT 4.475 0.575 4.645 1.245 ;
        RECT 6.395 0.575 6.565 1.750 ;
        RECT 9.755 0.575 9.925 1.245 ;
        RECT 15.995 0.575 16.165 2.120 ;
        RECT 20.315 0.575 20.485 2.490 ;
        RECT 23.195 0.575 23.365 2.490 ;
        RECT 28.955 0.575 29.125 2.860 ;
        RECT 25.115 0.620 25.285 2.490 ;
        RECT 27.035 0.620 27.205 2.120 ;
        RECT 6.875 0.840 7.045 2.860 ;
        RECT 10.235 0.840 10.405 1.380 ;
        RECT 16.475 0.840 16.645 1.765 ;
        RECT 9.275 1.210 9.445 1.750 ;
        RECT 3.995 1.435 4.165 1.765 ;
        RECT 5.915 1.435 6.085 1.765 ;
        RECT 7.835 1.435 8.005 2.120 ;
        RECT 8.795 1.435 8.965 2.860 ;
        RECT 9.755 1.435 9.925 2.860 ;
        RECT 11.675 1.435 11.845 1.765 ;
        RECT 12.635 1.435 12.805 2.120 ;
        RECT 13.595 1.435 13.765 1.765 ;
        RECT 14.555 1.435 14.725 2.120 ;
        RECT 17.435 1.435 17.605 2.120 ;
        RECT 18.395 1.435 18.565 2.860 ;
        RECT 19.355 1.435 19.525 2.490 ;
        RECT 20.795 1.435 20.965 1.765 ;
        RECT 21.755 1.435 21.925 2.120 ;
        RECT 22.715 1.435 22.885 1.765 ;
        RECT 23.675 1.435 23.845 1.765 ;
        RECT 25.595 1.435 25.765 2.120 ;
        RECT 26.555 1.435 26.725 2.490 ;
        RECT 28.475 1.435 28.645 2.120 ;
        RECT 3.515 1.580 3.685 3.520 ;
        RECT 7.355 1.580 7.525 3.520 ;
        RECT 14.075 1.580 14.245 2.860 ;
        RECT 5.435 1.950 5.605 3.520 ;
        RECT 10.715 1.950 10.885 3.520 ;
        RECT 19.835 1.950 20.005 3.550 ;
        RECT 2.555 2.170 2.725 3.600 ;
        RECT 4.475 2.170 4.645 3.520 ;
        RECT 6.395 2.170 6.565 3.520 ;
        RECT 9.275 2.170 9.445 3.600 ;
        RECT 11.675 2.170 11.845 3.520 ;
        RECT 13.595 2.170 13.765 3.600 ;
        RECT 20.795 2.170 20.965 3.985 ;
        RECT 22.715 2.170 22.885 3.520 ;
        RECT 16.475 2.320 16.645 3.550 ;
        RECT 18.395 3.220 18.565 3.985 ;
        RECT 0.000 3.985 30.240 4.155 ;
      LAYER met1 ;
        RECT 2.015 0.440 5.185 0.670 ;
        RECT 5.375 0.440 10.945 0.670 ;
        RECT 11.135 0.440 24.385 0.670 ;
        RECT 0.095 0.810 3.745 1.040 ;
        RECT 4.415 0.810 7.105 1.040 ;
        RECT 9.695 0.810 10.465 1.040 ;
        RECT 10.655 0.810 16.705 1.040 ;
        RECT 0.575 1.180 2.305 1.410 ;
        RECT 4.895 1.180 9.505 1.410 ;
        RECT 10.175 1.180 16.225 1.410 ;
        RECT 1.535 1.550 6.145 1.780 ;
        RECT 6.335 1.550 8.065 1.780 ;
        RECT 9.215 1.550 14.305 1.780 ;
        RECT 14.495 1.550 23.905 1.780 ;
        RECT 5.375 1.920 7.105 2.150 ;
        RECT 7.775 1.920 14.785 2.150 ;
        RECT 15.935 1.920 28.705 2.150 ;
        RECT 0.095 2.290 4.705 2.520 ;
        RECT 6.335 2.290 15.745 2.520 ;
        RECT 16.415 2.290 26.785 2.520 ;
        RECT 6.815 2.660 9.985 2.890 ;
        RECT 14.015 2.660 18.625 2.890 ;
        RECT 22.655 2.660 30.145 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 13.825 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_slls_1

END LIBRARY

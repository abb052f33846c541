VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_dfrtp_1
  CLASS CORE ;
  FOREIGN bs_dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 4.070 ;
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
        RECT 0.155 1.580 0.325 2.860 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.755 1.580 21.925 2.490 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.275 1.210 21.445 2.120 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 22.080 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 22.080 0.085 ;
        RECT 2.555 0.085 2.725 0.850 ;
        RECT 7.355 0.085 7.525 0.850 ;
        RECT 11.675 0.085 11.845 0.850 ;
        RECT 14.075 0.085 14.245 0.850 ;
        RECT 17.915 0.085 18.085 0.850 ;
        RECT 18.875 0.085 19.045 1.135 ;
        RECT 19.835 0.465 20.005 1.135 ;
        RECT 1.595 0.470 1.765 3.605 ;
        RECT 3.035 0.470 3.205 1.715 ;
        RECT 3.515 0.470 3.685 3.605 ;
        RECT 4.475 0.470 4.645 3.605 ;
        RECT 6.395 0.470 6.565 1.715 ;
        RECT 7.835 0.470 8.005 3.605 ;
        RECT 9.275 0.470 9.445 0.850 ;
        RECT 10.235 0.470 10.405 1.715 ;
        RECT 11.195 0.470 11.365 1.715 ;
        RECT 12.635 0.470 12.805 0.850 ;
        RECT 15.515 0.470 15.685 3.605 ;
        RECT 15.995 0.470 16.165 0.850 ;
        RECT 19.355 0.470 19.525 1.750 ;
        RECT 20.315 0.470 20.485 3.600 ;
        RECT 8.315 0.520 8.485 1.010 ;
        RECT 15.035 0.520 15.205 2.120 ;
        RECT 5.915 0.840 6.085 1.715 ;
        RECT 10.715 0.840 10.885 2.120 ;
        RECT 17.435 0.840 17.605 1.715 ;
        RECT 2.075 1.210 2.245 1.715 ;
        RECT 4.955 1.210 5.125 2.490 ;
        RECT 8.315 1.210 8.485 1.750 ;
        RECT 11.675 1.210 11.845 3.605 ;
        RECT 14.075 1.210 14.245 1.715 ;
        RECT 14.555 1.210 14.725 1.715 ;
        RECT 17.915 1.210 18.085 1.715 ;
        RECT 5.435 1.385 5.605 2.860 ;
        RECT 6.875 1.385 7.045 1.750 ;
        RECT 9.275 1.385 9.445 2.120 ;
        RECT 9.755 1.385 9.925 2.490 ;
        RECT 12.155 1.385 12.325 1.750 ;
        RECT 12.635 1.385 12.805 2.120 ;
        RECT 13.115 1.385 13.285 2.490 ;
        RECT 13.595 1.385 13.765 2.120 ;
        RECT 15.995 1.385 16.165 2.490 ;
        RECT 16.475 1.385 16.645 1.750 ;
        RECT 16.955 1.385 17.125 2.120 ;
        RECT 19.835 1.385 20.005 1.750 ;
        RECT 6.875 1.950 7.045 3.605 ;
        RECT 14.555 1.950 14.725 3.605 ;
        RECT 16.475 2.320 16.645 3.605 ;
        RECT 18.395 2.320 18.565 3.605 ;
        RECT 19.355 2.590 19.525 3.985 ;
        RECT 8.795 2.690 8.965 3.605 ;
        RECT 10.715 2.690 10.885 3.605 ;
        RECT 2.555 2.935 2.725 3.985 ;
        RECT 5.915 2.935 6.085 3.985 ;
        RECT 9.755 2.935 9.925 3.985 ;
        RECT 13.115 2.935 13.285 3.985 ;
        RECT 17.435 2.935 17.605 3.985 ;
        RECT 0.000 3.985 22.080 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 3.265 0.670 ;
        RECT 4.415 0.440 9.505 0.670 ;
        RECT 10.175 0.440 11.425 0.670 ;
        RECT 12.575 0.440 19.585 0.670 ;
        RECT 19.775 0.440 20.545 0.670 ;
        RECT 2.975 0.810 6.145 1.040 ;
        RECT 8.255 0.810 10.945 1.040 ;
        RECT 11.135 0.810 17.665 1.040 ;
        RECT 0.575 1.180 2.305 1.410 ;
        RECT 3.455 1.180 5.185 1.410 ;
        RECT 5.855 1.180 8.545 1.410 ;
        RECT 11.615 1.180 15.745 1.410 ;
        RECT 17.375 1.180 21.505 1.410 ;
        RECT 5.375 1.550 7.105 1.780 ;
        RECT 8.255 1.550 16.705 1.780 ;
        RECT 19.295 1.550 20.065 1.780 ;
        RECT 6.815 1.920 13.825 2.150 ;
        RECT 14.495 1.920 17.185 2.150 ;
        RECT 4.895 2.290 16.225 2.520 ;
        RECT 16.415 2.290 18.625 2.520 ;
        RECT 20.255 2.290 21.985 2.520 ;
        RECT 0.095 2.660 5.665 2.890 ;
        RECT 8.735 2.660 10.945 2.890 ;
  END
END bs_dfrtp_1

END LIBRARY

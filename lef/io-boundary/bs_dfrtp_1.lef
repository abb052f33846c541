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
  SIZE 23.520 BY 4.070 ;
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
        RECT 23.195 1.210 23.365 2.120 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.715 1.580 22.885 2.490 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 23.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 23.520 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 23.520 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 6.395 0.085 6.565 0.950 ;
        RECT 11.195 0.085 11.365 0.950 ;
        RECT 14.075 0.085 14.245 0.950 ;
        RECT 18.875 0.085 19.045 0.950 ;
        RECT 19.835 0.085 20.005 1.245 ;
        RECT 1.595 0.470 1.765 3.555 ;
        RECT 3.035 0.470 3.205 1.765 ;
        RECT 3.515 0.470 3.685 3.555 ;
        RECT 4.475 0.470 4.645 3.555 ;
        RECT 4.955 0.470 5.125 1.765 ;
        RECT 7.355 0.470 7.525 0.950 ;
        RECT 7.835 0.470 8.005 3.555 ;
        RECT 9.755 0.470 9.925 1.765 ;
        RECT 10.235 0.470 10.405 1.765 ;
        RECT 13.595 0.470 13.765 1.765 ;
        RECT 15.035 0.470 15.205 0.950 ;
        RECT 15.515 0.470 15.685 3.555 ;
        RECT 17.435 0.470 17.605 1.765 ;
        RECT 17.915 0.470 18.085 1.765 ;
        RECT 21.275 0.470 21.445 1.245 ;
        RECT 21.755 0.470 21.925 3.520 ;
        RECT 8.315 0.620 8.485 2.120 ;
        RECT 12.155 0.620 12.325 2.120 ;
        RECT 15.995 0.620 16.165 2.120 ;
        RECT 9.275 0.840 9.445 1.765 ;
        RECT 13.115 0.840 13.285 1.765 ;
        RECT 16.475 0.840 16.645 1.765 ;
        RECT 2.075 1.210 2.245 1.765 ;
        RECT 5.435 1.210 5.605 1.765 ;
        RECT 8.795 1.210 8.965 1.765 ;
        RECT 12.635 1.210 12.805 1.765 ;
        RECT 14.075 1.210 14.245 1.765 ;
        RECT 5.915 1.435 6.085 2.490 ;
        RECT 6.395 1.435 6.565 2.120 ;
        RECT 6.875 1.435 7.045 1.765 ;
        RECT 7.355 1.435 7.525 1.765 ;
        RECT 10.715 1.435 10.885 1.765 ;
        RECT 11.195 1.435 11.365 2.490 ;
        RECT 14.555 1.435 14.725 2.120 ;
        RECT 15.035 1.435 15.205 2.120 ;
        RECT 16.955 1.435 17.125 1.765 ;
        RECT 18.395 1.435 18.565 2.490 ;
        RECT 18.875 1.435 19.045 2.490 ;
        RECT 20.315 1.435 20.485 1.765 ;
        RECT 21.275 1.435 21.445 2.120 ;
        RECT 8.795 1.950 8.965 3.555 ;
        RECT 9.755 1.950 9.925 3.555 ;
        RECT 11.675 1.950 11.845 3.555 ;
        RECT 12.635 1.950 12.805 3.555 ;
        RECT 16.475 1.950 16.645 3.555 ;
        RECT 20.315 2.170 20.485 3.985 ;
        RECT 17.435 2.690 17.605 3.555 ;
        RECT 19.355 2.690 19.525 3.555 ;
        RECT 2.555 2.885 2.725 3.985 ;
        RECT 6.875 2.885 7.045 3.985 ;
        RECT 10.715 2.885 10.885 3.985 ;
        RECT 14.555 2.885 14.725 3.985 ;
        RECT 18.395 2.885 18.565 3.985 ;
        RECT 0.000 3.985 23.520 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 5.185 0.670 ;
        RECT 7.295 0.440 13.825 0.670 ;
        RECT 14.975 0.440 18.145 0.670 ;
        RECT 21.215 0.440 21.985 0.670 ;
        RECT 4.895 0.810 16.705 1.040 ;
        RECT 0.575 1.180 2.305 1.410 ;
        RECT 3.455 1.180 12.865 1.410 ;
        RECT 13.535 1.180 14.305 1.410 ;
        RECT 21.695 1.180 23.425 1.410 ;
        RECT 4.415 1.550 8.545 1.780 ;
        RECT 10.655 1.550 11.425 1.780 ;
        RECT 12.575 1.550 17.185 1.780 ;
        RECT 20.255 1.550 21.505 1.780 ;
        RECT 5.855 1.920 6.625 2.150 ;
        RECT 8.255 1.920 9.025 2.150 ;
        RECT 9.695 1.920 11.905 2.150 ;
        RECT 12.095 1.920 21.505 2.150 ;
        RECT 0.095 2.290 6.145 2.520 ;
        RECT 11.135 2.290 22.945 2.520 ;
        RECT 17.375 2.660 19.585 2.890 ;
  END
END bs_dfrtp_1

END LIBRARY

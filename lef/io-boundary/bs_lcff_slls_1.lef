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
  SIZE 24.960 BY 4.070 ;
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
        RECT 24.635 0.840 24.805 2.120 ;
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
        RECT 0.000 -0.240 24.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 24.960 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 24.960 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 5.435 0.085 5.605 0.950 ;
        RECT 9.275 0.085 9.445 0.950 ;
        RECT 12.635 0.085 12.805 1.245 ;
        RECT 20.795 0.085 20.965 0.950 ;
        RECT 22.715 0.085 22.885 1.245 ;
        RECT 1.595 0.470 1.765 3.520 ;
        RECT 3.515 0.470 3.685 3.520 ;
        RECT 5.915 0.470 6.085 1.765 ;
        RECT 7.355 0.470 7.525 2.120 ;
        RECT 7.835 0.470 8.005 1.765 ;
        RECT 11.675 0.470 11.845 1.765 ;
        RECT 13.595 0.470 13.765 1.765 ;
        RECT 14.075 0.470 14.245 1.245 ;
        RECT 15.995 0.470 16.165 1.010 ;
        RECT 16.475 0.470 16.645 1.245 ;
        RECT 18.875 0.470 19.045 1.245 ;
        RECT 19.835 0.470 20.005 2.490 ;
        RECT 10.235 0.575 10.405 1.750 ;
        RECT 11.195 0.575 11.365 1.245 ;
        RECT 15.515 0.575 15.685 1.245 ;
        RECT 17.435 0.575 17.605 1.245 ;
        RECT 23.675 0.575 23.845 1.245 ;
        RECT 6.395 0.620 6.565 1.010 ;
        RECT 21.755 0.620 21.925 1.750 ;
        RECT 3.995 0.840 4.165 2.490 ;
        RECT 6.875 0.840 7.045 3.520 ;
        RECT 8.795 0.840 8.965 1.765 ;
        RECT 15.035 0.840 15.205 1.750 ;
        RECT 19.355 0.840 19.525 3.520 ;
        RECT 2.075 1.210 2.245 1.765 ;
        RECT 4.475 1.210 4.645 1.765 ;
        RECT 4.955 1.210 5.125 2.860 ;
        RECT 5.435 1.210 5.605 1.765 ;
        RECT 6.395 1.210 6.565 1.765 ;
        RECT 9.275 1.210 9.445 1.765 ;
        RECT 10.715 1.210 10.885 1.765 ;
        RECT 14.555 1.210 14.725 1.765 ;
        RECT 8.315 1.435 8.485 2.490 ;
        RECT 12.635 1.435 12.805 1.765 ;
        RECT 15.515 1.435 15.685 2.490 ;
        RECT 16.955 1.435 17.125 2.120 ;
        RECT 17.915 1.435 18.085 2.120 ;
        RECT 18.875 1.435 19.045 1.765 ;
        RECT 20.315 1.435 20.485 1.765 ;
        RECT 21.275 1.435 21.445 2.490 ;
        RECT 23.195 1.435 23.365 1.765 ;
        RECT 16.475 1.580 16.645 3.550 ;
        RECT 7.835 1.950 8.005 3.550 ;
        RECT 2.555 2.170 2.725 3.600 ;
        RECT 5.915 2.170 6.085 3.600 ;
        RECT 17.435 2.170 17.605 3.985 ;
        RECT 10.715 2.320 10.885 3.550 ;
        RECT 9.755 3.220 9.925 3.600 ;
        RECT 14.075 3.220 14.245 3.985 ;
        RECT 0.000 3.985 24.960 4.155 ;
      LAYER met1 ;
        RECT 3.455 0.440 7.585 0.670 ;
        RECT 7.775 0.440 13.825 0.670 ;
        RECT 14.015 0.440 16.225 0.670 ;
        RECT 16.415 0.440 20.065 0.670 ;
        RECT 1.535 0.810 4.225 1.040 ;
        RECT 6.335 0.810 9.025 1.040 ;
        RECT 11.135 0.810 14.305 1.040 ;
        RECT 14.975 0.810 15.745 1.040 ;
        RECT 15.935 0.810 17.665 1.040 ;
        RECT 19.295 0.810 24.865 1.040 ;
        RECT 0.575 1.180 4.705 1.410 ;
        RECT 4.895 1.180 5.665 1.410 ;
        RECT 5.855 1.180 6.625 1.410 ;
        RECT 8.735 1.180 14.785 1.410 ;
        RECT 4.415 1.550 8.065 1.780 ;
        RECT 10.175 1.550 23.425 1.780 ;
        RECT 7.295 1.920 18.145 2.150 ;
        RECT 3.935 2.290 8.545 2.520 ;
        RECT 10.655 2.290 21.505 2.520 ;
        RECT 0.095 2.660 5.185 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 9.985 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_slls_1

END LIBRARY

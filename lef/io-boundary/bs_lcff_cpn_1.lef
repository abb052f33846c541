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
  SIZE 43.200 BY 4.070 ;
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
        RECT 42.875 1.210 43.045 2.120 ;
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
        RECT 0.000 -0.240 43.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 43.200 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 43.200 0.085 ;
        RECT 3.515 0.085 3.685 0.950 ;
        RECT 6.395 0.085 6.565 0.950 ;
        RECT 12.635 0.085 12.805 1.765 ;
        RECT 22.715 0.085 22.885 1.245 ;
        RECT 29.915 0.085 30.085 1.245 ;
        RECT 32.315 0.085 32.485 1.245 ;
        RECT 33.275 0.085 33.445 0.950 ;
        RECT 39.995 0.085 40.165 0.950 ;
        RECT 40.955 0.085 41.125 1.245 ;
        RECT 1.595 0.470 1.765 3.600 ;
        RECT 2.075 0.470 2.245 1.765 ;
        RECT 2.555 0.470 2.725 1.765 ;
        RECT 4.475 0.470 4.645 0.950 ;
        RECT 4.955 0.470 5.125 2.120 ;
        RECT 6.875 0.470 7.045 1.765 ;
        RECT 7.835 0.470 8.005 2.490 ;
        RECT 8.315 0.470 8.485 1.245 ;
        RECT 9.275 0.470 9.445 3.550 ;
        RECT 17.435 0.470 17.605 1.765 ;
        RECT 17.915 0.470 18.085 3.520 ;
        RECT 18.395 0.470 18.565 1.245 ;
        RECT 19.835 0.470 20.005 1.765 ;
        RECT 21.755 0.470 21.925 2.120 ;
        RECT 23.675 0.470 23.845 1.765 ;
        RECT 29.435 0.470 29.605 1.765 ;
        RECT 32.795 0.470 32.965 3.520 ;
        RECT 41.915 0.470 42.085 1.380 ;
        RECT 26.075 0.575 26.245 2.120 ;
        RECT 30.875 0.575 31.045 1.750 ;
        RECT 5.435 0.620 5.605 1.380 ;
        RECT 7.355 0.620 7.525 1.750 ;
        RECT 35.195 0.620 35.365 2.860 ;
        RECT 36.155 0.620 36.325 2.120 ;
        RECT 9.755 0.840 9.925 1.765 ;
        RECT 15.515 0.840 15.685 1.765 ;
        RECT 18.875 0.840 19.045 1.765 ;
        RECT 25.595 0.840 25.765 1.765 ;
        RECT 26.555 0.840 26.725 1.765 ;
        RECT 27.515 0.840 27.685 2.490 ;
        RECT 4.475 1.210 4.645 3.520 ;
        RECT 10.715 1.210 10.885 1.765 ;
        RECT 14.555 1.210 14.725 1.765 ;
        RECT 20.795 1.210 20.965 1.765 ;
        RECT 24.635 1.210 24.805 1.765 ;
        RECT 28.475 1.210 28.645 1.765 ;
        RECT 3.035 1.435 3.205 1.765 ;
        RECT 3.995 1.435 4.165 1.765 ;
        RECT 5.915 1.435 6.085 2.120 ;
        RECT 8.795 1.435 8.965 2.490 ;
        RECT 11.675 1.435 11.845 2.490 ;
        RECT 13.595 1.435 13.765 2.860 ;
        RECT 16.475 1.435 16.645 1.765 ;
        RECT 22.715 1.435 22.885 2.120 ;
        RECT 31.355 1.435 31.525 2.120 ;
        RECT 32.315 1.435 32.485 1.765 ;
        RECT 34.235 1.435 34.405 2.120 ;
        RECT 38.075 1.435 38.245 1.765 ;
        RECT 41.435 1.435 41.605 1.765 ;
        RECT 6.395 1.580 6.565 3.520 ;
        RECT 8.315 1.580 8.485 3.520 ;
        RECT 3.515 1.950 3.685 3.600 ;
        RECT 24.635 1.950 24.805 3.550 ;
        RECT 5.435 2.170 5.605 3.600 ;
        RECT 7.355 2.170 7.525 3.600 ;
        RECT 16.475 2.170 16.645 3.985 ;
        RECT 18.875 2.170 19.045 3.520 ;
        RECT 20.795 2.170 20.965 3.985 ;
        RECT 30.875 2.170 31.045 3.985 ;
        RECT 2.555 2.590 2.725 3.600 ;
        RECT 21.755 2.590 21.925 3.985 ;
        RECT 23.675 2.590 23.845 3.600 ;
        RECT 15.515 3.220 15.685 3.985 ;
        RECT 29.915 3.220 30.085 3.985 ;
        RECT 0.000 3.985 43.200 4.155 ;
      LAYER met1 ;
        RECT 2.015 0.440 2.785 0.670 ;
        RECT 4.415 0.440 5.185 0.670 ;
        RECT 6.815 0.440 8.065 0.670 ;
        RECT 8.255 0.440 17.665 0.670 ;
        RECT 17.855 0.440 20.065 0.670 ;
        RECT 21.695 0.440 29.665 0.670 ;
        RECT 32.735 0.440 42.145 0.670 ;
        RECT 2.495 0.810 26.785 1.040 ;
        RECT 27.455 0.810 31.105 1.040 ;
        RECT 0.575 1.180 2.305 1.410 ;
        RECT 4.415 1.180 28.705 1.410 ;
        RECT 41.855 1.180 43.105 1.410 ;
        RECT 1.535 1.550 4.225 1.780 ;
        RECT 6.335 1.550 8.545 1.780 ;
        RECT 8.735 1.550 16.705 1.780 ;
        RECT 19.775 1.550 22.945 1.780 ;
        RECT 30.815 1.550 41.665 1.780 ;
        RECT 3.455 1.920 6.145 2.150 ;
        RECT 8.255 1.920 21.985 2.150 ;
        RECT 22.655 1.920 36.385 2.150 ;
        RECT 0.095 2.290 9.025 2.520 ;
        RECT 11.615 2.290 13.825 2.520 ;
        RECT 18.815 2.290 27.745 2.520 ;
        RECT 13.535 2.660 35.425 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 7.585 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_1

END LIBRARY

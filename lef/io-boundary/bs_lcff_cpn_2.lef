VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_lcff_cpn_2
  CLASS CORE ;
  FOREIGN bs_lcff_cpn_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 45.120 BY 4.070 ;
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
        RECT 44.795 1.210 44.965 2.120 ;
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
        RECT 0.000 -0.240 45.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 45.120 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 45.120 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 7.355 0.085 7.525 0.950 ;
        RECT 12.635 0.085 12.805 1.765 ;
        RECT 14.075 0.085 14.245 1.245 ;
        RECT 24.155 0.085 24.325 1.245 ;
        RECT 30.875 0.085 31.045 1.245 ;
        RECT 33.275 0.085 33.445 1.245 ;
        RECT 34.235 0.085 34.405 0.950 ;
        RECT 40.955 0.085 41.125 0.950 ;
        RECT 41.915 0.085 42.085 1.245 ;
        RECT 43.835 0.085 44.005 1.245 ;
        RECT 1.595 0.470 1.765 3.550 ;
        RECT 3.035 0.470 3.205 1.765 ;
        RECT 3.515 0.470 3.685 3.550 ;
        RECT 4.475 0.470 4.645 3.520 ;
        RECT 4.955 0.470 5.125 1.765 ;
        RECT 5.915 0.470 6.085 1.765 ;
        RECT 6.395 0.470 6.565 3.520 ;
        RECT 8.315 0.470 8.485 3.520 ;
        RECT 9.275 0.470 9.445 3.550 ;
        RECT 19.835 0.470 20.005 2.120 ;
        RECT 23.675 0.470 23.845 1.765 ;
        RECT 24.635 0.470 24.805 1.765 ;
        RECT 30.395 0.470 30.565 1.765 ;
        RECT 18.875 0.575 19.045 2.490 ;
        RECT 27.515 0.575 27.685 1.245 ;
        RECT 31.835 0.575 32.005 1.750 ;
        RECT 42.875 0.575 43.045 2.120 ;
        RECT 36.155 0.620 36.325 2.860 ;
        RECT 37.115 0.620 37.285 1.010 ;
        RECT 11.675 0.840 11.845 1.765 ;
        RECT 15.515 0.840 15.685 1.765 ;
        RECT 21.755 0.840 21.925 1.765 ;
        RECT 22.715 0.840 22.885 2.120 ;
        RECT 32.315 0.840 32.485 1.765 ;
        RECT 35.195 0.840 35.365 1.765 ;
        RECT 2.075 1.210 2.245 1.765 ;
        RECT 10.715 1.210 10.885 1.765 ;
        RECT 16.475 1.210 16.645 1.765 ;
        RECT 20.795 1.210 20.965 1.765 ;
        RECT 21.275 1.210 21.445 2.490 ;
        RECT 25.595 1.210 25.765 1.765 ;
        RECT 29.435 1.210 29.605 1.765 ;
        RECT 6.875 1.435 7.045 2.490 ;
        RECT 7.835 1.435 8.005 1.765 ;
        RECT 9.755 1.435 9.925 1.765 ;
        RECT 13.595 1.435 13.765 2.120 ;
        RECT 14.555 1.435 14.725 2.860 ;
        RECT 17.435 1.435 17.605 2.490 ;
        RECT 18.395 1.435 18.565 1.765 ;
        RECT 26.555 1.435 26.725 2.490 ;
        RECT 27.515 1.435 27.685 1.765 ;
        RECT 28.475 1.435 28.645 2.490 ;
        RECT 31.355 1.435 31.525 1.765 ;
        RECT 33.275 1.435 33.445 1.765 ;
        RECT 39.035 1.435 39.205 1.765 ;
        RECT 42.395 1.435 42.565 1.765 ;
        RECT 43.355 1.435 43.525 1.765 ;
        RECT 19.355 1.580 19.525 3.520 ;
        RECT 18.395 1.950 18.565 3.520 ;
        RECT 24.635 1.950 24.805 3.550 ;
        RECT 31.835 1.950 32.005 3.520 ;
        RECT 5.435 2.170 5.605 3.600 ;
        RECT 7.355 2.170 7.525 3.600 ;
        RECT 16.475 2.170 16.645 3.985 ;
        RECT 20.795 2.170 20.965 3.985 ;
        RECT 30.875 2.170 31.045 3.985 ;
        RECT 33.755 2.170 33.925 3.985 ;
        RECT 21.755 2.590 21.925 3.985 ;
        RECT 23.675 2.590 23.845 3.600 ;
        RECT 2.555 3.220 2.725 3.600 ;
        RECT 15.515 3.220 15.685 3.985 ;
        RECT 29.915 3.220 30.085 3.985 ;
        RECT 0.000 3.985 45.120 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 3.265 0.670 ;
        RECT 3.455 0.440 6.145 0.670 ;
        RECT 6.335 0.440 30.625 0.670 ;
        RECT 4.415 0.810 21.985 1.040 ;
        RECT 22.655 0.810 37.345 1.040 ;
        RECT 0.575 1.180 21.505 1.410 ;
        RECT 21.695 1.180 29.665 1.410 ;
        RECT 42.815 1.180 45.025 1.410 ;
        RECT 6.815 1.550 18.625 1.780 ;
        RECT 19.295 1.550 43.585 1.780 ;
        RECT 13.535 1.920 14.785 2.150 ;
        RECT 18.335 1.920 24.865 2.150 ;
        RECT 31.775 1.920 43.105 2.150 ;
        RECT 0.095 2.290 7.105 2.520 ;
        RECT 9.215 2.290 19.105 2.520 ;
        RECT 21.215 2.290 28.705 2.520 ;
        RECT 14.495 2.660 36.385 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 7.585 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_2

END LIBRARY

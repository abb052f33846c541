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
  SIZE 43.680 BY 4.070 ;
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
        RECT 43.355 1.210 43.525 2.120 ;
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
        RECT 0.000 -0.240 43.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 43.680 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 43.680 0.085 ;
        RECT 2.555 0.085 2.725 0.950 ;
        RECT 7.355 0.085 7.525 0.950 ;
        RECT 12.635 0.085 12.805 1.765 ;
        RECT 14.075 0.085 14.245 1.245 ;
        RECT 24.155 0.085 24.325 1.245 ;
        RECT 30.875 0.085 31.045 1.245 ;
        RECT 32.795 0.085 32.965 1.245 ;
        RECT 33.755 0.085 33.925 0.950 ;
        RECT 40.475 0.085 40.645 0.950 ;
        RECT 41.435 0.085 41.605 1.245 ;
        RECT 1.595 0.470 1.765 3.550 ;
        RECT 3.035 0.470 3.205 1.765 ;
        RECT 3.515 0.470 3.685 3.550 ;
        RECT 4.475 0.470 4.645 3.520 ;
        RECT 8.315 0.470 8.485 3.520 ;
        RECT 9.275 0.470 9.445 3.550 ;
        RECT 11.675 0.470 11.845 1.765 ;
        RECT 15.515 0.470 15.685 1.765 ;
        RECT 19.835 0.470 20.005 2.120 ;
        RECT 21.755 0.470 21.925 1.765 ;
        RECT 22.715 0.470 22.885 2.120 ;
        RECT 27.515 0.470 27.685 1.245 ;
        RECT 32.315 0.470 32.485 1.765 ;
        RECT 34.715 0.470 34.885 1.765 ;
        RECT 36.635 0.470 36.805 0.950 ;
        RECT 18.875 0.575 19.045 2.490 ;
        RECT 31.835 0.575 32.005 1.245 ;
        RECT 42.395 0.575 42.565 1.750 ;
        RECT 35.675 0.620 35.845 2.860 ;
        RECT 4.955 0.840 5.125 1.765 ;
        RECT 5.915 0.840 6.085 1.765 ;
        RECT 6.395 0.840 6.565 3.520 ;
        RECT 9.755 0.840 9.925 2.120 ;
        RECT 18.395 0.840 18.565 1.765 ;
        RECT 25.595 0.840 25.765 1.765 ;
        RECT 29.435 0.840 29.605 1.765 ;
        RECT 31.355 0.840 31.525 2.490 ;
        RECT 38.555 0.840 38.725 1.765 ;
        RECT 41.915 0.840 42.085 1.765 ;
        RECT 2.075 1.210 2.245 1.765 ;
        RECT 10.715 1.210 10.885 1.765 ;
        RECT 16.475 1.210 16.645 1.765 ;
        RECT 20.795 1.210 20.965 1.765 ;
        RECT 26.555 1.210 26.725 1.765 ;
        RECT 28.475 1.210 28.645 1.765 ;
        RECT 6.875 1.435 7.045 2.490 ;
        RECT 7.835 1.435 8.005 2.120 ;
        RECT 13.595 1.435 13.765 2.120 ;
        RECT 14.555 1.435 14.725 2.860 ;
        RECT 17.435 1.435 17.605 2.490 ;
        RECT 23.675 1.435 23.845 1.765 ;
        RECT 24.635 1.435 24.805 1.765 ;
        RECT 27.515 1.435 27.685 2.490 ;
        RECT 30.395 1.435 30.565 1.765 ;
        RECT 31.835 1.580 32.005 3.520 ;
        RECT 18.395 1.950 18.565 3.520 ;
        RECT 24.635 1.950 24.805 3.550 ;
        RECT 5.435 2.170 5.605 3.600 ;
        RECT 7.355 2.170 7.525 3.600 ;
        RECT 16.475 2.170 16.645 3.985 ;
        RECT 19.355 2.170 19.525 3.520 ;
        RECT 20.795 2.170 20.965 3.985 ;
        RECT 30.875 2.170 31.045 3.985 ;
        RECT 21.755 2.590 21.925 3.985 ;
        RECT 23.675 2.590 23.845 3.600 ;
        RECT 2.555 3.220 2.725 3.600 ;
        RECT 15.515 3.220 15.685 3.985 ;
        RECT 29.915 3.220 30.085 3.985 ;
        RECT 0.000 3.985 43.680 4.155 ;
      LAYER met1 ;
        RECT 1.535 0.440 3.265 0.670 ;
        RECT 4.415 0.440 21.985 0.670 ;
        RECT 22.655 0.440 36.865 0.670 ;
        RECT 3.455 0.810 6.145 1.040 ;
        RECT 6.335 0.810 8.545 1.040 ;
        RECT 9.695 0.810 18.625 1.040 ;
        RECT 21.695 0.810 29.665 1.040 ;
        RECT 31.295 0.810 42.145 1.040 ;
        RECT 0.575 1.180 28.705 1.410 ;
        RECT 42.335 1.180 43.585 1.410 ;
        RECT 6.815 1.550 8.065 1.780 ;
        RECT 8.255 1.550 30.625 1.780 ;
        RECT 31.775 1.550 42.625 1.780 ;
        RECT 7.775 1.920 9.985 2.150 ;
        RECT 13.535 1.920 14.785 2.150 ;
        RECT 18.335 1.920 24.865 2.150 ;
        RECT 0.095 2.290 7.105 2.520 ;
        RECT 9.215 2.290 19.105 2.520 ;
        RECT 19.295 2.290 31.585 2.520 ;
        RECT 14.495 2.660 35.905 2.890 ;
        RECT 1.520 3.385 1.840 3.400 ;
        RECT 1.520 3.400 7.585 3.630 ;
        RECT 1.520 3.630 1.840 3.645 ;
  END
END bs_lcff_cpn_1

END LIBRARY

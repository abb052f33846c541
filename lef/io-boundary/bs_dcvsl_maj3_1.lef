VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END bs_site

MACRO bs_dcvsl_maj3_1
  CLASS CORE ;
  FOREIGN bs_dcvsl_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 29.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.435 1.920 17.605 3.810 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.915 1.920 18.085 3.810 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.355 1.920 19.525 3.810 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.835 1.920 20.005 3.810 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.075 1.920 14.245 3.810 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.555 1.920 14.725 3.810 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 29.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 29.280 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.615 0.325 3.515 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 28.955 0.615 29.125 3.515 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 29.280 0.085 ;
        RECT 0.970 0.085 1.140 1.285 ;
        RECT 5.915 0.085 6.085 1.285 ;
        RECT 12.635 0.085 12.805 1.285 ;
        RECT 14.555 0.085 14.725 1.285 ;
        RECT 16.475 0.085 16.645 1.285 ;
        RECT 23.195 0.085 23.365 1.285 ;
        RECT 27.745 0.085 27.915 1.285 ;
        RECT 3.035 0.470 3.205 1.285 ;
        RECT 4.955 0.470 5.125 1.285 ;
        RECT 6.875 0.470 7.045 1.285 ;
        RECT 7.835 0.470 8.005 1.285 ;
        RECT 9.755 0.470 9.925 1.285 ;
        RECT 11.675 0.470 11.845 1.285 ;
        RECT 13.595 0.470 13.765 1.285 ;
        RECT 15.515 0.470 15.685 1.285 ;
        RECT 17.435 0.470 17.605 1.285 ;
        RECT 19.355 0.470 19.525 1.285 ;
        RECT 21.275 0.470 21.445 1.285 ;
        RECT 22.235 0.470 22.405 1.285 ;
        RECT 24.155 0.470 24.325 1.285 ;
        RECT 26.075 0.470 26.245 1.285 ;
        RECT 3.995 0.615 4.165 1.750 ;
        RECT 8.795 0.615 8.965 1.750 ;
        RECT 10.715 0.615 10.885 1.750 ;
        RECT 18.395 0.615 18.565 1.380 ;
        RECT 20.315 0.615 20.485 1.380 ;
        RECT 25.115 0.615 25.285 1.380 ;
        RECT 1.910 1.210 2.080 2.250 ;
        RECT 27.195 1.210 27.365 3.550 ;
        RECT 0.890 1.515 1.220 1.685 ;
        RECT 27.665 1.515 27.995 1.685 ;
        RECT 2.300 1.580 2.470 3.550 ;
        RECT 0.970 1.685 1.140 1.750 ;
        RECT 27.745 1.685 27.915 1.750 ;
        RECT 3.515 1.920 4.645 2.250 ;
        RECT 5.435 1.920 9.445 2.250 ;
        RECT 10.235 1.920 11.365 2.250 ;
        RECT 24.635 1.920 25.765 2.250 ;
        RECT 26.805 1.920 26.975 2.250 ;
        RECT 0.970 2.170 1.140 3.985 ;
        RECT 27.745 2.170 27.915 3.985 ;
        RECT 3.515 2.250 3.685 3.600 ;
        RECT 5.435 2.250 5.605 3.230 ;
        RECT 10.235 2.250 10.405 3.600 ;
        RECT 24.635 2.250 24.805 3.600 ;
        RECT 1.520 3.220 1.690 3.985 ;
        RECT 26.415 3.220 26.585 3.985 ;
        RECT 0.000 3.985 29.280 4.155 ;
      LAYER met1 ;
        RECT 2.975 0.440 7.105 0.670 ;
        RECT 7.775 0.440 13.825 0.670 ;
        RECT 15.455 0.440 21.505 0.670 ;
        RECT 22.175 0.440 26.305 0.670 ;
        RECT 1.850 1.180 27.425 1.410 ;
        RECT 0.910 1.550 10.945 1.780 ;
        RECT 27.135 1.550 27.975 1.780 ;
        RECT 2.240 1.920 27.035 2.150 ;
        RECT 5.375 3.030 19.585 3.260 ;
        RECT 3.455 3.400 17.665 3.630 ;
        RECT 17.855 3.400 24.865 3.630 ;
  END
END bs_dcvsl_maj3_1

END LIBRARY

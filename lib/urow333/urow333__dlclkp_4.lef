MACRO urow333__dlclkp_4
  CLASS CORE ;
  FOREIGN urow333__dlclkp_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 3.330 ;
  SYMMETRY X Y ;
  SITE urow333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 2.362500 ;
    PORT
      LAYER li1 ;
        RECT 2.860 1.630 3.030 2.000 ;
        RECT 6.315 1.630 6.485 2.000 ;
        RECT 8.935 1.720 9.265 1.900 ;
        RECT 11.635 1.720 11.965 1.900 ;
        RECT 14.420 1.720 14.750 1.900 ;
        RECT 17.240 1.720 17.570 1.900 ;
        RECT 1.465 1.195 1.795 1.380 ;
      LAYER met1 ;
        RECT 2.800 1.690 17.550 1.940 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 4.070 1.195 4.725 1.380 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.085 0.435 0.940 ;
        RECT 1.935 0.085 2.105 0.940 ;
        RECT 4.475 0.085 4.645 0.940 ;
        RECT 5.035 0.085 5.205 0.940 ;
        RECT 5.955 0.085 6.125 0.940 ;
        RECT 7.665 0.085 7.835 0.940 ;
        RECT 10.365 0.085 10.535 0.940 ;
        RECT 13.110 0.085 13.280 0.940 ;
        RECT 15.930 0.085 16.100 0.940 ;
        RECT 17.550 0.085 17.720 0.940 ;
        RECT 18.540 0.085 18.710 0.940 ;
        RECT 19.500 0.085 19.670 0.940 ;
        RECT 20.460 0.085 20.630 0.940 ;
        RECT 21.420 0.085 21.590 0.940 ;
        RECT 0.000 -0.085 22.080 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 22.080 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.665 22.270 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 22.080 3.415 ;
        RECT 0.265 2.170 0.435 3.245 ;
        RECT 1.935 2.170 2.105 3.245 ;
        RECT 4.475 2.170 4.645 3.245 ;
        RECT 5.035 2.170 5.205 3.245 ;
        RECT 5.955 2.170 6.125 3.245 ;
        RECT 7.205 2.170 7.375 3.245 ;
        RECT 8.125 2.170 8.295 3.245 ;
        RECT 9.905 2.170 10.075 3.245 ;
        RECT 10.825 2.170 10.995 3.245 ;
        RECT 12.630 2.170 12.800 3.245 ;
        RECT 13.590 2.170 13.760 3.245 ;
        RECT 15.450 2.170 15.620 3.245 ;
        RECT 16.410 2.170 16.580 3.245 ;
        RECT 17.550 2.170 17.720 3.245 ;
        RECT 18.540 2.170 18.710 3.245 ;
        RECT 19.500 2.170 19.670 3.245 ;
        RECT 20.460 2.170 20.630 3.245 ;
        RECT 21.420 2.170 21.590 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 22.080 3.570 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 2.079000 ;
    PORT
      LAYER li1 ;
        RECT 18.060 1.900 18.230 3.070 ;
        RECT 19.020 1.900 19.190 3.070 ;
        RECT 19.980 1.900 20.150 3.070 ;
        RECT 20.940 1.900 21.110 3.070 ;
        RECT 18.060 1.720 21.110 1.900 ;
        RECT 18.060 0.265 18.230 1.720 ;
        RECT 19.020 0.265 19.190 1.720 ;
        RECT 19.980 0.265 20.150 1.720 ;
        RECT 20.940 0.265 21.110 1.720 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.185 1.455 0.535 1.635 ;
        RECT 1.125 0.265 1.295 3.070 ;
        RECT 2.450 1.900 2.620 3.070 ;
        RECT 1.465 1.720 2.620 1.900 ;
        RECT 2.450 1.380 2.620 1.720 ;
        RECT 3.260 1.900 3.430 3.070 ;
        RECT 3.260 1.720 5.285 1.900 ;
        RECT 2.450 1.195 3.090 1.380 ;
        RECT 2.450 0.265 2.620 1.195 ;
        RECT 3.260 0.265 3.430 1.720 ;
        RECT 5.495 0.265 5.665 3.070 ;
        RECT 6.745 1.900 6.915 3.070 ;
        RECT 7.665 1.900 7.835 3.070 ;
        RECT 8.585 1.900 8.755 3.070 ;
        RECT 6.745 1.720 8.755 1.900 ;
        RECT 6.745 0.265 6.915 1.720 ;
        RECT 8.585 1.380 8.755 1.720 ;
        RECT 9.445 1.900 9.615 3.070 ;
        RECT 10.365 1.900 10.535 3.070 ;
        RECT 11.285 1.900 11.455 3.070 ;
        RECT 9.445 1.720 11.455 1.900 ;
        RECT 9.445 1.380 9.615 1.720 ;
        RECT 11.285 1.380 11.455 1.720 ;
        RECT 12.145 1.900 12.315 3.070 ;
        RECT 13.110 1.900 13.280 3.070 ;
        RECT 14.070 1.900 14.240 3.070 ;
        RECT 12.145 1.720 14.240 1.900 ;
        RECT 12.145 1.380 12.315 1.720 ;
        RECT 14.070 1.380 14.240 1.720 ;
        RECT 14.930 1.900 15.100 3.070 ;
        RECT 15.930 1.900 16.100 3.070 ;
        RECT 16.890 1.900 17.060 3.070 ;
        RECT 14.930 1.720 17.060 1.900 ;
        RECT 14.930 1.380 15.100 1.720 ;
        RECT 16.890 1.380 17.060 1.720 ;
        RECT 7.585 1.195 7.915 1.380 ;
        RECT 8.585 1.195 9.615 1.380 ;
        RECT 10.285 1.195 10.615 1.380 ;
        RECT 11.285 1.195 12.315 1.380 ;
        RECT 13.030 1.195 13.380 1.380 ;
        RECT 14.070 1.195 15.100 1.380 ;
        RECT 15.850 1.195 16.200 1.380 ;
        RECT 16.890 1.195 17.850 1.380 ;
        RECT 8.585 0.265 8.755 1.195 ;
        RECT 9.445 0.265 9.615 1.195 ;
        RECT 11.285 0.265 11.455 1.195 ;
        RECT 12.145 0.265 12.315 1.195 ;
        RECT 14.070 0.265 14.240 1.195 ;
        RECT 14.930 0.265 15.100 1.195 ;
        RECT 16.890 0.265 17.060 1.195 ;
      LAYER met1 ;
        RECT 1.065 2.470 3.490 2.760 ;
        RECT 0.205 0.805 0.495 1.675 ;
        RECT 5.435 1.150 16.160 1.410 ;
        RECT 0.205 0.460 5.725 0.805 ;
  END
END urow333__dlclkp_4
END LIBRARY


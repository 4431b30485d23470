MACRO urow333__sdlclkp_1
  CLASS CORE ;
  FOREIGN urow333__sdlclkp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE urow333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.080000 ;
    PORT
      LAYER li1 ;
        RECT 2.860 1.630 3.030 2.000 ;
        RECT 7.595 1.630 7.765 2.000 ;
        RECT 10.330 1.720 10.660 1.900 ;
        RECT 1.465 1.195 1.795 1.380 ;
        RECT 5.845 1.195 6.195 1.380 ;
      LAYER met1 ;
        RECT 2.800 1.410 3.090 1.940 ;
        RECT 4.645 1.690 10.640 1.940 ;
        RECT 4.645 1.410 4.935 1.690 ;
        RECT 2.800 1.150 4.935 1.410 ;
        RECT 5.865 1.150 6.175 1.690 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.397500 ;
    PORT
      LAYER li1 ;
        RECT 5.135 1.195 5.605 1.380 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.397500 ;
    PORT
      LAYER li1 ;
        RECT 3.925 1.720 5.235 1.900 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.085 0.435 0.940 ;
        RECT 1.935 0.085 2.105 0.940 ;
        RECT 4.255 0.085 4.425 0.940 ;
        RECT 6.735 0.085 6.905 0.940 ;
        RECT 9.020 0.085 9.190 0.940 ;
        RECT 10.640 0.085 10.810 0.940 ;
        RECT 11.630 0.085 11.800 0.940 ;
        RECT 0.000 -0.085 12.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 12.480 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.665 12.670 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 12.480 3.415 ;
        RECT 0.265 2.170 0.435 3.245 ;
        RECT 1.935 2.170 2.105 3.245 ;
        RECT 4.735 2.170 4.905 3.245 ;
        RECT 6.735 2.170 6.905 3.245 ;
        RECT 8.540 2.170 8.710 3.245 ;
        RECT 9.500 2.170 9.670 3.245 ;
        RECT 10.640 2.170 10.810 3.245 ;
        RECT 11.630 2.170 11.800 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 12.480 3.570 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.519750 ;
    PORT
      LAYER li1 ;
        RECT 11.150 0.265 11.320 3.070 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.185 1.455 0.535 1.635 ;
        RECT 1.125 0.265 1.295 3.070 ;
        RECT 2.450 1.900 2.620 3.070 ;
        RECT 1.465 1.720 2.620 1.900 ;
        RECT 2.450 1.380 2.620 1.720 ;
        RECT 2.450 1.195 3.090 1.380 ;
        RECT 2.450 0.265 2.620 1.195 ;
        RECT 3.260 0.265 3.430 3.070 ;
        RECT 6.175 1.900 6.345 3.070 ;
        RECT 6.175 1.720 7.025 1.900 ;
        RECT 3.775 1.195 4.905 1.380 ;
        RECT 3.775 0.265 3.945 1.195 ;
        RECT 4.735 0.265 4.905 1.195 ;
        RECT 7.235 0.265 7.405 3.070 ;
        RECT 8.025 1.900 8.195 3.070 ;
        RECT 9.020 1.900 9.190 3.070 ;
        RECT 9.980 1.900 10.150 3.070 ;
        RECT 8.025 1.720 10.150 1.900 ;
        RECT 8.025 0.265 8.195 1.720 ;
        RECT 9.980 1.380 10.150 1.720 ;
        RECT 8.940 1.195 9.290 1.380 ;
        RECT 9.980 1.195 10.940 1.380 ;
        RECT 9.980 0.265 10.150 1.195 ;
      LAYER met1 ;
        RECT 1.065 2.470 6.405 2.760 ;
        RECT 0.205 0.805 0.495 1.675 ;
        RECT 7.175 1.150 9.250 1.410 ;
        RECT 0.205 0.460 7.465 0.805 ;
  END
END urow333__sdlclkp_1
END LIBRARY


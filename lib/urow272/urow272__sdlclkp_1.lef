MACRO urow272__sdlclkp_1
  CLASS CORE ;
  FOREIGN urow272__sdlclkp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y ;
  SITE urow272_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.810000 ;
    PORT
      LAYER li1 ;
        RECT 2.765 1.280 2.935 1.610 ;
        RECT 7.305 1.280 7.475 1.610 ;
        RECT 9.925 1.360 10.255 1.530 ;
        RECT 1.425 0.875 1.755 1.045 ;
        RECT 5.615 0.875 5.945 1.045 ;
      LAYER met1 ;
        RECT 2.705 1.075 2.995 1.560 ;
        RECT 4.455 1.330 10.235 1.560 ;
        RECT 4.455 1.075 4.745 1.330 ;
        RECT 2.705 0.845 4.745 1.075 ;
        RECT 5.635 0.845 5.925 1.330 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300750 ;
    PORT
      LAYER li1 ;
        RECT 4.925 0.875 5.255 1.045 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300750 ;
    PORT
      LAYER li1 ;
        RECT 3.775 1.360 5.025 1.530 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.085 0.435 0.705 ;
        RECT 1.895 0.085 2.065 0.705 ;
        RECT 4.085 0.085 4.255 0.705 ;
        RECT 6.485 0.085 6.655 0.705 ;
        RECT 8.655 0.085 8.825 0.705 ;
        RECT 10.235 0.085 10.405 0.705 ;
        RECT 11.155 0.085 11.325 0.705 ;
        RECT 0.000 -0.085 11.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 11.960 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 11.960 2.805 ;
        RECT 0.265 1.745 0.435 2.635 ;
        RECT 1.895 1.745 2.065 2.635 ;
        RECT 4.545 1.745 4.715 2.635 ;
        RECT 6.485 1.745 6.655 2.635 ;
        RECT 8.195 1.745 8.365 2.635 ;
        RECT 9.115 1.745 9.285 2.635 ;
        RECT 10.235 1.745 10.405 2.635 ;
        RECT 11.155 1.745 11.325 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.362700 ;
    PORT
      LAYER li1 ;
        RECT 10.695 0.255 10.865 2.465 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.185 1.115 0.515 1.285 ;
        RECT 1.085 0.255 1.255 2.465 ;
        RECT 2.355 1.530 2.525 2.465 ;
        RECT 1.425 1.360 2.525 1.530 ;
        RECT 2.355 1.045 2.525 1.360 ;
        RECT 2.355 0.875 2.995 1.045 ;
        RECT 2.355 0.255 2.525 0.875 ;
        RECT 3.165 0.255 3.335 2.465 ;
        RECT 5.925 1.530 6.095 2.465 ;
        RECT 5.925 1.360 6.735 1.530 ;
        RECT 3.625 0.875 4.715 1.045 ;
        RECT 3.625 0.255 3.795 0.875 ;
        RECT 4.545 0.255 4.715 0.875 ;
        RECT 6.945 0.255 7.115 2.465 ;
        RECT 7.735 1.530 7.905 2.465 ;
        RECT 8.655 1.530 8.825 2.465 ;
        RECT 9.575 1.530 9.745 2.465 ;
        RECT 7.735 1.360 9.745 1.530 ;
        RECT 7.735 0.255 7.905 1.360 ;
        RECT 9.575 1.045 9.745 1.360 ;
        RECT 8.575 0.875 8.905 1.045 ;
        RECT 9.575 0.875 10.485 1.045 ;
        RECT 9.575 0.255 9.745 0.875 ;
      LAYER met1 ;
        RECT 1.025 1.985 6.155 2.215 ;
        RECT 0.205 0.615 0.495 1.315 ;
        RECT 6.885 0.845 8.885 1.075 ;
        RECT 0.205 0.385 7.175 0.615 ;
  END
END urow272__sdlclkp_1
END LIBRARY


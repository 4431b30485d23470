MACRO urow272__dlclkp_1
  CLASS CORE ;
  FOREIGN urow272__dlclkp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.720 ;
  SYMMETRY X Y ;
  SITE urow272_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.526500 ;
    PORT
      LAYER li1 ;
        RECT 2.765 1.280 2.935 1.610 ;
        RECT 7.285 1.360 7.615 1.530 ;
        RECT 1.425 0.875 1.755 1.045 ;
      LAYER met1 ;
        RECT 2.705 1.330 7.595 1.560 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 3.905 0.875 4.235 1.045 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.085 0.435 0.705 ;
        RECT 1.895 0.085 2.065 0.705 ;
        RECT 3.985 0.085 4.155 0.705 ;
        RECT 4.545 0.085 4.715 0.705 ;
        RECT 5.465 0.085 5.635 0.705 ;
        RECT 6.025 0.085 6.195 0.705 ;
        RECT 7.755 0.085 7.925 0.705 ;
        RECT 8.675 0.085 8.845 0.705 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 9.200 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.390 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 9.200 2.805 ;
        RECT 0.265 1.745 0.435 2.635 ;
        RECT 1.895 1.745 2.065 2.635 ;
        RECT 3.985 1.745 4.155 2.635 ;
        RECT 4.545 1.745 4.715 2.635 ;
        RECT 5.465 1.745 5.635 2.635 ;
        RECT 6.025 1.745 6.195 2.635 ;
        RECT 6.945 1.745 7.115 2.635 ;
        RECT 7.755 1.745 7.925 2.635 ;
        RECT 8.675 1.745 8.845 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.362700 ;
    PORT
      LAYER li1 ;
        RECT 8.215 0.255 8.385 2.465 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.185 1.115 0.515 1.285 ;
        RECT 1.085 0.255 1.255 2.465 ;
        RECT 2.355 1.530 2.525 2.465 ;
        RECT 1.425 1.360 2.525 1.530 ;
        RECT 2.355 1.045 2.525 1.360 ;
        RECT 3.165 1.530 3.335 2.465 ;
        RECT 3.165 1.360 4.795 1.530 ;
        RECT 2.355 0.875 2.995 1.045 ;
        RECT 2.355 0.255 2.525 0.875 ;
        RECT 3.165 0.255 3.335 1.360 ;
        RECT 5.005 1.045 5.175 2.465 ;
        RECT 6.485 1.530 6.655 2.465 ;
        RECT 6.485 1.360 7.115 1.530 ;
        RECT 6.945 1.045 7.115 1.360 ;
        RECT 5.005 0.875 6.275 1.045 ;
        RECT 6.945 0.875 8.005 1.045 ;
        RECT 5.005 0.255 5.175 0.875 ;
        RECT 6.945 0.255 7.115 0.875 ;
      LAYER met1 ;
        RECT 1.025 1.985 3.395 2.215 ;
        RECT 0.205 0.615 0.495 1.315 ;
        RECT 0.205 0.385 5.235 0.615 ;
  END
END urow272__dlclkp_1
END LIBRARY


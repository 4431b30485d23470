MACRO urow272__domor8_cd_1
  CLASS CORE ;
  FOREIGN urow272__domor8_cd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE urow272_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.485 1.120 0.655 1.450 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.965 1.120 1.135 1.450 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.120 1.615 1.450 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.925 1.120 2.095 1.450 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 2.405 1.120 2.575 1.450 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 2.885 1.120 3.055 1.450 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.120 3.535 1.450 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.845 1.120 4.015 1.450 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 4.560 1.075 4.900 1.245 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.245 0.085 0.415 0.675 ;
        RECT 1.205 0.085 1.375 0.675 ;
        RECT 2.165 0.085 2.335 0.675 ;
        RECT 3.125 0.085 3.295 0.675 ;
        RECT 4.085 0.085 4.255 0.675 ;
        RECT 6.585 0.085 6.755 0.675 ;
        RECT 0.000 -0.085 7.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 7.360 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 4.645 1.815 4.815 2.635 ;
        RECT 5.565 1.815 5.735 2.635 ;
        RECT 6.585 2.045 6.755 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.335 1.550 5.505 1.630 ;
        RECT 6.125 1.550 6.295 2.465 ;
        RECT 5.335 1.380 6.295 1.550 ;
        RECT 5.335 1.300 5.505 1.380 ;
        RECT 6.125 0.255 6.295 1.380 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 5.105 1.815 5.275 2.465 ;
        RECT 6.500 1.075 6.840 1.245 ;
        RECT 0.725 0.255 0.895 0.950 ;
        RECT 1.685 0.255 1.855 0.950 ;
        RECT 2.645 0.255 2.815 0.950 ;
        RECT 3.605 0.255 3.775 0.950 ;
      LAYER met1 ;
        RECT 5.075 0.980 5.305 2.125 ;
        RECT 6.555 0.980 6.785 1.305 ;
        RECT 0.665 0.750 6.815 0.980 ;
  END
END urow272__domor8_cd_1
END LIBRARY


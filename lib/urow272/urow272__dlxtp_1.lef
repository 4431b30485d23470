MACRO urow272__dlxtp_1
  CLASS CORE ;
  FOREIGN urow272__dlxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE urow272_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 0.185 1.115 0.515 1.285 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.351000 ;
    PORT
      LAYER li1 ;
        RECT 1.425 0.875 1.755 1.045 ;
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
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 5.980 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 0.265 1.745 0.435 2.635 ;
        RECT 1.895 1.745 2.065 2.635 ;
        RECT 3.985 1.745 4.155 2.635 ;
        RECT 4.545 1.745 4.715 2.635 ;
        RECT 5.465 1.745 5.635 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    ANTENNADIFFAREA 0.362700 ;
    PORT
      LAYER li1 ;
        RECT 5.005 1.045 5.175 2.465 ;
        RECT 3.905 0.875 5.175 1.045 ;
        RECT 5.005 0.255 5.175 0.875 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.085 0.255 1.255 2.465 ;
        RECT 2.355 1.530 2.525 2.465 ;
        RECT 1.425 1.360 2.525 1.530 ;
        RECT 2.355 1.045 2.525 1.360 ;
        RECT 2.355 0.875 2.995 1.045 ;
        RECT 2.355 0.255 2.525 0.875 ;
        RECT 3.165 0.255 3.335 2.465 ;
        RECT 4.465 1.360 4.795 1.530 ;
      LAYER met1 ;
        RECT 1.025 1.330 4.775 1.560 ;
  END
END urow272__dlxtp_1
END LIBRARY


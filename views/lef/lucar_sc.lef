VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO AOI21_1
  CLASS CORE ;
  FOREIGN AOI21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.275 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.055 0.315 1.225 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312300 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.505 0.315 1.675 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.615 0.310 0.845 1.815 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.195 1.420 0.425 2.070 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.840 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.840 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.225 1.675 0.395 2.160 ;
        RECT 0.315 1.505 0.395 1.675 ;
        RECT 0.225 1.480 0.395 1.505 ;
        RECT 0.645 1.615 0.815 2.160 ;
        RECT 1.065 2.115 1.595 2.285 ;
        RECT 1.065 1.830 1.235 2.115 ;
        RECT 1.485 1.615 1.655 1.820 ;
        RECT 0.645 1.445 1.655 1.615 ;
        RECT 0.145 1.225 0.475 1.275 ;
        RECT 0.315 1.105 0.475 1.225 ;
        RECT 0.775 1.105 1.065 1.275 ;
        RECT 1.405 1.105 1.525 1.275 ;
        RECT 1.695 1.105 1.735 1.275 ;
        RECT 0.225 0.095 0.395 0.675 ;
        RECT 0.645 0.370 0.815 0.900 ;
        RECT 1.485 0.095 1.655 0.805 ;
      LAYER met1 ;
        RECT 1.005 2.085 1.655 2.210 ;
        RECT 0.425 1.675 0.615 1.815 ;
        RECT 0.165 0.170 0.455 0.655 ;
        RECT 1.425 0.170 1.715 0.655 ;
  END
END AOI21_1
MACRO BUF_2
  CLASS CORE ;
  FOREIGN BUF_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.318600 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.840 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.840 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.480 0.345 2.160 ;
        RECT 0.595 1.490 0.765 2.285 ;
        RECT 1.015 1.275 1.185 2.160 ;
        RECT 1.435 1.755 1.605 2.285 ;
        RECT 1.505 1.275 1.675 1.455 ;
        RECT 0.095 1.105 0.605 1.275 ;
        RECT 1.015 1.105 1.065 1.275 ;
        RECT 1.425 1.105 1.755 1.275 ;
        RECT 0.175 0.370 0.345 0.900 ;
        RECT 0.595 0.265 0.765 0.805 ;
        RECT 1.015 0.605 1.185 1.105 ;
        RECT 1.505 0.925 1.675 1.105 ;
        RECT 1.435 0.265 1.605 0.675 ;
        RECT 0.595 0.095 1.605 0.265 ;
      LAYER met1 ;
        RECT 0.145 0.575 0.375 2.070 ;
        RECT 0.535 1.725 0.825 2.210 ;
        RECT 1.375 1.725 1.665 2.210 ;
        RECT 1.475 0.575 1.705 1.515 ;
        RECT 0.145 0.435 1.705 0.575 ;
        RECT 0.145 0.310 0.375 0.435 ;
        RECT 0.535 0.170 1.665 0.295 ;
  END
END BUF_2
MACRO BUF_4
  CLASS CORE ;
  FOREIGN BUF_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.637200 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 2.760 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 2.760 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.950 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.480 0.345 2.160 ;
        RECT 0.595 1.490 0.765 2.285 ;
        RECT 1.015 1.275 1.185 2.160 ;
        RECT 1.435 1.755 1.605 2.285 ;
        RECT 1.855 1.275 2.025 2.160 ;
        RECT 2.275 1.755 2.445 2.285 ;
        RECT 2.425 1.275 2.595 1.455 ;
        RECT 0.095 1.105 0.605 1.275 ;
        RECT 1.015 1.105 1.065 1.275 ;
        RECT 1.235 1.105 2.025 1.275 ;
        RECT 2.345 1.105 2.675 1.275 ;
        RECT 0.175 0.370 0.345 0.900 ;
        RECT 0.595 0.265 0.765 0.805 ;
        RECT 1.015 0.605 1.185 1.105 ;
        RECT 1.435 0.265 1.605 0.675 ;
        RECT 1.855 0.605 2.025 1.105 ;
        RECT 2.425 0.925 2.595 1.105 ;
        RECT 2.275 0.265 2.445 0.675 ;
        RECT 0.595 0.095 1.605 0.265 ;
        RECT 1.915 0.095 2.445 0.265 ;
      LAYER met1 ;
        RECT 0.145 0.575 0.375 2.070 ;
        RECT 0.535 1.725 0.825 2.210 ;
        RECT 1.375 1.725 1.665 2.210 ;
        RECT 2.215 1.725 2.505 2.210 ;
        RECT 2.395 0.575 2.625 1.515 ;
        RECT 0.145 0.435 2.625 0.575 ;
        RECT 0.145 0.310 0.375 0.435 ;
        RECT 0.535 0.170 1.665 0.295 ;
        RECT 1.855 0.170 2.505 0.295 ;
  END
END BUF_4
MACRO FILL_1
  CLASS CORE SPACER ;
  FOREIGN FILL_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 0.460 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 0.460 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 0.650 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
END FILL_1
MACRO FILL_2
  CLASS CORE SPACER ;
  FOREIGN FILL_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 0.920 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 0.920 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.110 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
END FILL_2
MACRO GP_1
  CLASS CORE ;
  FOREIGN GP_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.755 1.695 0.925 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.955 0.315 1.125 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.145 0.865 0.375 1.515 ;
    END
    PORT
      LAYER met1 ;
        RECT 2.395 1.420 2.625 2.070 ;
    END
  END B
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    ANTENNADIFFAREA 0.339100 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.355 1.235 0.525 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.940 0.310 1.215 1.260 ;
    END
    PORT
      LAYER met1 ;
        RECT 3.745 1.075 4.395 1.305 ;
    END
  END GN
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.496600 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.605 3.075 1.775 ;
    END
  END PN
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 4.600 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 4.600 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 4.790 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.755 0.345 2.285 ;
        RECT 0.175 1.275 0.345 1.455 ;
        RECT 0.095 1.125 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.125 ;
        RECT 0.315 1.105 0.425 1.125 ;
        RECT 0.315 0.955 0.345 1.105 ;
        RECT 0.175 0.925 0.345 0.955 ;
        RECT 0.595 0.675 0.765 2.160 ;
        RECT 1.015 1.490 1.185 2.285 ;
        RECT 2.005 1.490 2.175 2.285 ;
        RECT 2.425 1.275 2.595 2.010 ;
        RECT 2.845 1.910 3.015 2.160 ;
        RECT 3.365 1.910 3.535 2.160 ;
        RECT 2.845 1.775 3.535 1.910 ;
        RECT 2.845 1.605 2.905 1.775 ;
        RECT 3.075 1.740 3.535 1.775 ;
        RECT 2.845 1.490 3.015 1.605 ;
        RECT 0.935 1.105 2.255 1.275 ;
        RECT 2.425 1.105 2.885 1.275 ;
        RECT 1.525 0.925 1.695 1.105 ;
        RECT 1.015 0.675 1.185 0.925 ;
        RECT 0.175 0.095 0.345 0.625 ;
        RECT 0.595 0.525 1.185 0.675 ;
        RECT 0.595 0.505 1.065 0.525 ;
        RECT 1.015 0.355 1.065 0.505 ;
        RECT 1.015 0.255 1.185 0.355 ;
        RECT 2.005 0.095 2.175 0.925 ;
        RECT 2.425 0.255 2.595 0.925 ;
        RECT 2.845 0.095 3.015 0.925 ;
        RECT 3.365 0.255 3.535 1.740 ;
        RECT 3.785 1.490 3.955 2.285 ;
        RECT 3.705 1.105 4.335 1.275 ;
        RECT 3.785 0.675 3.955 0.925 ;
        RECT 3.785 0.505 4.335 0.675 ;
        RECT 3.785 0.255 3.955 0.505 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.955 1.725 1.245 2.210 ;
        RECT 1.945 1.725 2.235 2.210 ;
        RECT 3.725 1.725 4.015 2.210 ;
        RECT 0.175 1.515 2.395 1.585 ;
        RECT 0.375 1.445 2.395 1.515 ;
        RECT 1.215 1.120 3.745 1.260 ;
        RECT 2.395 0.935 2.625 0.960 ;
        RECT 2.395 0.795 4.395 0.935 ;
        RECT 0.115 0.170 0.405 0.655 ;
        RECT 1.945 0.170 2.235 0.655 ;
        RECT 2.395 0.310 2.625 0.795 ;
        RECT 2.785 0.170 3.075 0.655 ;
        RECT 3.745 0.475 4.395 0.795 ;
  END
END GP_1
MACRO GRANT_1
  CLASS CORE ;
  FOREIGN GRANT_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.005 3.075 1.175 ;
    END
  END REQ
  PIN HG
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.275 ;
    END
  END HG
  PIN GNT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312300 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.555 1.235 1.725 ;
    END
  END GNT
  PIN KILL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306800 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.355 0.315 0.525 ;
    END
  END KILL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 3.220 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 3.220 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.410 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 0.525 0.345 2.160 ;
        RECT 0.595 1.755 0.765 2.285 ;
        RECT 1.435 1.870 1.605 2.160 ;
        RECT 1.015 1.725 1.605 1.870 ;
        RECT 1.015 1.555 1.065 1.725 ;
        RECT 1.235 1.700 1.605 1.725 ;
        RECT 0.595 1.275 0.765 1.455 ;
        RECT 0.515 1.105 0.845 1.275 ;
        RECT 0.595 0.925 0.765 1.105 ;
        RECT 0.315 0.355 0.345 0.525 ;
        RECT 0.595 0.095 0.765 0.675 ;
        RECT 1.015 0.475 1.185 1.555 ;
        RECT 1.435 1.490 1.605 1.700 ;
        RECT 2.035 1.490 2.205 2.285 ;
        RECT 2.875 1.870 3.045 2.160 ;
        RECT 2.455 1.700 3.045 1.870 ;
        RECT 1.355 1.105 1.525 1.275 ;
        RECT 1.695 1.105 2.285 1.275 ;
        RECT 1.435 0.095 1.605 0.805 ;
        RECT 2.035 0.095 2.205 0.805 ;
        RECT 2.455 0.370 2.625 1.700 ;
        RECT 2.875 1.490 3.045 1.700 ;
        RECT 2.795 1.175 3.125 1.275 ;
        RECT 2.795 1.105 2.905 1.175 ;
        RECT 3.075 1.105 3.125 1.175 ;
        RECT 2.875 0.095 3.045 0.805 ;
      LAYER met1 ;
        RECT 0.535 1.725 0.825 2.210 ;
        RECT 1.975 1.725 2.265 2.210 ;
        RECT 0.565 0.935 0.795 1.515 ;
        RECT 2.425 0.935 2.655 0.960 ;
        RECT 0.565 0.795 2.655 0.935 ;
        RECT 0.535 0.170 0.825 0.655 ;
        RECT 1.375 0.170 1.665 0.655 ;
        RECT 1.975 0.170 2.265 0.655 ;
        RECT 2.425 0.310 2.655 0.795 ;
        RECT 2.815 0.170 3.105 0.655 ;
  END
END GRANT_1
MACRO HA_1
  CLASS CORE ;
  FOREIGN HA_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.275 ;
    END
    PORT
      LAYER met1 ;
        RECT 1.925 1.075 2.575 1.945 ;
    END
    PORT
      LAYER met1 ;
        RECT 3.915 1.045 4.145 1.945 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    ANTENNADIFFAREA 0.501800 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.955 0.315 1.125 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.145 0.865 0.375 1.945 ;
    END
    PORT
      LAYER met1 ;
        RECT 1.505 1.420 1.735 2.070 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.339300 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.505 0.775 0.675 ;
    END
  END COUT
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 4.600 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 4.600 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 4.790 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 2.115 0.705 2.285 ;
        RECT 0.175 1.830 0.345 2.115 ;
        RECT 1.015 1.945 1.185 2.160 ;
        RECT 0.595 1.775 1.185 1.945 ;
        RECT 0.175 1.275 0.345 1.455 ;
        RECT 0.095 1.125 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.125 ;
        RECT 0.315 1.105 0.425 1.125 ;
        RECT 0.315 0.955 0.345 1.105 ;
        RECT 0.175 0.925 0.345 0.955 ;
        RECT 0.595 0.675 0.765 1.775 ;
        RECT 1.115 1.275 1.285 1.455 ;
        RECT 1.035 1.105 1.365 1.275 ;
        RECT 1.115 0.925 1.285 1.105 ;
        RECT 1.535 0.935 1.705 2.160 ;
        RECT 2.375 2.115 2.905 2.285 ;
        RECT 2.375 1.830 2.545 2.115 ;
        RECT 1.955 1.615 2.125 1.820 ;
        RECT 2.795 1.615 2.965 1.820 ;
        RECT 1.955 1.445 2.965 1.615 ;
        RECT 2.155 1.105 2.515 1.275 ;
        RECT 2.715 1.105 2.905 1.275 ;
        RECT 3.315 0.935 3.485 2.160 ;
        RECT 3.795 2.115 4.325 2.285 ;
        RECT 4.155 1.830 4.325 2.115 ;
        RECT 3.945 1.275 4.115 1.635 ;
        RECT 3.865 1.105 4.195 1.275 ;
        RECT 1.535 0.765 2.965 0.935 ;
        RECT 0.175 0.265 0.345 0.575 ;
        RECT 0.595 0.505 0.605 0.675 ;
        RECT 1.015 0.265 1.185 0.575 ;
        RECT 0.175 0.095 1.185 0.265 ;
        RECT 1.535 0.255 1.705 0.765 ;
        RECT 1.955 0.265 2.125 0.575 ;
        RECT 1.955 0.095 2.485 0.265 ;
        RECT 2.795 0.255 2.965 0.765 ;
        RECT 3.315 0.765 4.325 0.935 ;
        RECT 3.315 0.255 3.485 0.765 ;
        RECT 4.155 0.605 4.325 0.765 ;
        RECT 3.735 0.265 3.905 0.575 ;
        RECT 3.735 0.095 4.265 0.265 ;
      LAYER met1 ;
        RECT 0.115 2.085 0.765 2.210 ;
        RECT 2.315 2.085 2.965 2.210 ;
        RECT 3.735 2.085 4.385 2.210 ;
        RECT 0.375 1.805 1.505 1.945 ;
        RECT 2.575 1.805 3.915 1.945 ;
        RECT 1.085 0.575 1.315 1.515 ;
        RECT 3.285 0.575 3.515 0.960 ;
        RECT 1.085 0.435 3.515 0.575 ;
        RECT 3.285 0.310 3.515 0.435 ;
        RECT 0.115 0.170 1.245 0.295 ;
        RECT 1.895 0.170 2.545 0.295 ;
        RECT 3.675 0.170 4.325 0.295 ;
  END
END HA_1
MACRO INV_1
  CLASS CORE ;
  FOREIGN INV_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.005 0.315 1.175 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.355 0.775 0.525 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 0.095 1.175 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.175 ;
        RECT 0.315 1.105 0.425 1.175 ;
        RECT 0.175 0.095 0.345 0.805 ;
        RECT 0.595 0.525 0.765 2.160 ;
        RECT 0.595 0.355 0.605 0.525 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
  END
END INV_1
MACRO INV_2
  CLASS CORE ;
  FOREIGN INV_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.005 0.315 1.175 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.318600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.405 0.775 0.575 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 0.095 1.175 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.175 ;
        RECT 0.315 1.105 0.425 1.175 ;
        RECT 0.175 0.095 0.345 0.805 ;
        RECT 0.595 0.575 0.765 2.160 ;
        RECT 1.015 1.490 1.185 2.285 ;
        RECT 0.595 0.405 0.605 0.575 ;
        RECT 1.015 0.095 1.185 0.805 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.955 1.725 1.245 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
        RECT 0.955 0.170 1.245 0.655 ;
  END
END INV_2
MACRO MAJ3I_1
  CLASS CORE ;
  FOREIGN MAJ3I_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.405 2.155 0.575 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.275 ;
    END
    PORT
      LAYER met1 ;
        RECT 1.325 1.075 1.975 1.305 ;
    END
    PORT
      LAYER met1 ;
        RECT 3.325 1.075 3.975 1.305 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.613600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.355 0.775 0.525 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 4.140 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 4.140 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 4.330 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.480 0.345 2.160 ;
        RECT 0.595 1.870 0.765 2.160 ;
        RECT 1.565 1.870 1.735 2.160 ;
        RECT 0.595 1.700 1.735 1.870 ;
        RECT 0.595 1.490 0.765 1.700 ;
        RECT 0.515 1.105 0.605 1.275 ;
        RECT 0.775 1.105 0.845 1.275 ;
        RECT 0.175 0.370 0.345 0.900 ;
        RECT 0.595 0.680 0.765 0.805 ;
        RECT 1.030 0.680 1.200 1.700 ;
        RECT 1.565 1.490 1.735 1.700 ;
        RECT 2.405 1.490 2.575 2.285 ;
        RECT 2.825 1.870 2.995 2.160 ;
        RECT 3.355 1.870 3.525 2.160 ;
        RECT 2.825 1.700 3.525 1.870 ;
        RECT 2.825 1.480 2.995 1.700 ;
        RECT 3.355 1.490 3.525 1.700 ;
        RECT 3.775 1.490 3.945 2.285 ;
        RECT 1.385 1.105 1.525 1.275 ;
        RECT 1.695 1.105 1.915 1.275 ;
        RECT 2.085 1.105 2.655 1.275 ;
        RECT 3.385 1.105 3.915 1.275 ;
        RECT 2.085 0.935 2.255 1.105 ;
        RECT 1.985 0.845 2.255 0.935 ;
        RECT 1.565 0.680 1.735 0.805 ;
        RECT 0.595 0.525 1.735 0.680 ;
        RECT 1.985 0.765 2.235 0.845 ;
        RECT 1.985 0.575 2.155 0.765 ;
        RECT 2.825 0.680 2.995 0.900 ;
        RECT 3.355 0.680 3.525 0.805 ;
        RECT 0.595 0.355 0.605 0.525 ;
        RECT 0.775 0.510 1.735 0.525 ;
        RECT 1.565 0.475 1.735 0.510 ;
        RECT 2.405 0.095 2.575 0.675 ;
        RECT 2.825 0.510 3.525 0.680 ;
        RECT 2.825 0.370 2.995 0.510 ;
        RECT 3.355 0.475 3.525 0.510 ;
        RECT 3.775 0.095 3.945 0.805 ;
      LAYER met1 ;
        RECT 0.145 1.585 0.375 2.070 ;
        RECT 2.345 1.725 2.635 2.210 ;
        RECT 2.795 1.585 3.025 2.070 ;
        RECT 3.715 1.725 4.005 2.210 ;
        RECT 0.145 1.445 3.025 1.585 ;
        RECT 0.145 1.420 0.375 1.445 ;
        RECT 2.795 1.420 3.025 1.445 ;
        RECT 1.975 1.120 3.325 1.260 ;
        RECT 0.145 0.935 0.375 0.960 ;
        RECT 2.795 0.935 3.025 0.960 ;
        RECT 0.145 0.795 3.025 0.935 ;
        RECT 0.145 0.310 0.375 0.795 ;
        RECT 2.345 0.170 2.635 0.655 ;
        RECT 2.795 0.310 3.025 0.795 ;
        RECT 3.715 0.170 4.005 0.655 ;
  END
END MAJ3I_1
MACRO MUX2_1
  CLASS CORE ;
  FOREIGN MUX2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.005 3.075 1.175 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.005 1.235 1.175 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306800 ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.505 3.995 0.675 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 4.140 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 4.140 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 4.330 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 0.595 1.480 0.765 2.160 ;
        RECT 1.015 2.115 1.545 2.285 ;
        RECT 1.015 1.490 1.185 2.115 ;
        RECT 1.435 1.275 1.605 1.820 ;
        RECT 1.985 1.490 2.155 2.160 ;
        RECT 0.095 1.105 0.145 1.275 ;
        RECT 0.315 1.105 0.425 1.275 ;
        RECT 0.935 1.175 1.265 1.275 ;
        RECT 0.935 1.105 1.065 1.175 ;
        RECT 1.235 1.105 1.265 1.175 ;
        RECT 1.435 1.105 2.235 1.275 ;
        RECT 0.175 0.340 0.345 0.870 ;
        RECT 1.015 0.265 1.185 0.805 ;
        RECT 1.435 0.475 1.605 1.105 ;
        RECT 1.985 0.265 2.155 0.805 ;
        RECT 2.405 0.685 2.575 2.160 ;
        RECT 2.825 1.490 2.995 2.160 ;
        RECT 3.375 2.115 3.905 2.285 ;
        RECT 3.375 1.830 3.545 2.115 ;
        RECT 3.375 1.275 3.545 1.455 ;
        RECT 2.745 1.175 3.075 1.275 ;
        RECT 2.745 1.105 2.905 1.175 ;
        RECT 3.295 1.105 3.625 1.275 ;
        RECT 3.375 0.925 3.545 1.105 ;
        RECT 2.825 0.685 2.995 0.805 ;
        RECT 2.405 0.515 2.995 0.685 ;
        RECT 3.795 0.675 3.965 1.820 ;
        RECT 2.825 0.475 2.995 0.515 ;
        RECT 3.375 0.265 3.545 0.675 ;
        RECT 3.795 0.505 3.825 0.675 ;
        RECT 1.015 0.095 1.545 0.265 ;
        RECT 1.985 0.095 2.515 0.265 ;
        RECT 3.375 0.095 3.905 0.265 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.955 2.085 1.605 2.210 ;
        RECT 3.315 2.085 3.965 2.210 ;
        RECT 0.565 1.945 0.795 2.070 ;
        RECT 1.925 1.945 2.215 2.070 ;
        RECT 2.765 1.945 3.055 2.070 ;
        RECT 0.565 1.805 3.055 1.945 ;
        RECT 0.565 1.420 0.795 1.805 ;
        RECT 1.925 1.480 2.215 1.805 ;
        RECT 2.765 1.480 3.055 1.805 ;
        RECT 0.115 0.575 0.405 0.900 ;
        RECT 2.375 0.575 3.025 0.715 ;
        RECT 3.315 0.575 3.605 1.485 ;
        RECT 0.115 0.435 3.605 0.575 ;
        RECT 0.115 0.310 0.405 0.435 ;
        RECT 0.955 0.170 1.605 0.295 ;
        RECT 1.925 0.170 2.575 0.295 ;
        RECT 3.315 0.170 3.965 0.295 ;
  END
END MUX2_1
MACRO NAND2_1
  CLASS CORE ;
  FOREIGN NAND2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.005 0.315 1.175 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.005 1.235 1.175 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.313100 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.405 0.775 0.575 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 0.095 1.175 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.175 ;
        RECT 0.315 1.105 0.425 1.175 ;
        RECT 0.175 0.095 0.345 0.805 ;
        RECT 0.595 0.725 0.765 2.160 ;
        RECT 1.015 1.490 1.185 2.285 ;
        RECT 0.935 1.175 1.265 1.275 ;
        RECT 0.935 1.105 1.065 1.175 ;
        RECT 1.235 1.105 1.265 1.175 ;
        RECT 1.015 0.725 1.185 0.805 ;
        RECT 0.595 0.575 1.185 0.725 ;
        RECT 0.595 0.405 0.605 0.575 ;
        RECT 0.775 0.555 1.185 0.575 ;
        RECT 1.015 0.475 1.185 0.555 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.955 1.725 1.245 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
  END
END NAND2_1
MACRO NOR2_1
  CLASS CORE ;
  FOREIGN NOR2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.005 0.315 1.175 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.005 1.235 1.175 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312300 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.405 0.775 0.575 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 1.015 1.910 1.185 2.160 ;
        RECT 0.595 1.740 1.185 1.910 ;
        RECT 0.095 1.175 0.425 1.275 ;
        RECT 0.095 1.105 0.145 1.175 ;
        RECT 0.315 1.105 0.425 1.175 ;
        RECT 0.175 0.095 0.345 0.805 ;
        RECT 0.595 0.575 0.765 1.740 ;
        RECT 1.015 1.490 1.185 1.740 ;
        RECT 0.935 1.175 1.265 1.275 ;
        RECT 0.935 1.105 1.065 1.175 ;
        RECT 1.235 1.105 1.265 1.175 ;
        RECT 0.595 0.405 0.605 0.575 ;
        RECT 1.015 0.095 1.185 0.805 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
        RECT 0.955 0.170 1.245 0.655 ;
  END
END NOR2_1
MACRO OAI21_1
  CLASS CORE ;
  FOREIGN OAI21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.275 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.275 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.155 0.315 1.325 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.339100 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.405 0.315 0.575 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.195 0.310 0.425 0.960 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.615 0.565 0.845 2.070 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.840 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.840 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.225 1.755 0.395 2.285 ;
        RECT 0.645 1.480 0.815 2.160 ;
        RECT 1.485 1.490 1.655 2.285 ;
        RECT 0.315 1.155 0.475 1.275 ;
        RECT 0.145 1.105 0.475 1.155 ;
        RECT 0.775 1.105 1.065 1.275 ;
        RECT 1.405 1.105 1.525 1.275 ;
        RECT 1.695 1.105 1.735 1.275 ;
        RECT 0.225 0.575 0.395 0.925 ;
        RECT 0.315 0.405 0.395 0.575 ;
        RECT 0.225 0.255 0.395 0.405 ;
        RECT 0.645 0.765 1.655 0.935 ;
        RECT 0.645 0.255 0.815 0.765 ;
        RECT 1.485 0.605 1.655 0.765 ;
        RECT 1.065 0.265 1.235 0.575 ;
        RECT 1.065 0.095 1.595 0.265 ;
      LAYER met1 ;
        RECT 0.165 1.725 0.455 2.210 ;
        RECT 1.425 1.725 1.715 2.210 ;
        RECT 0.425 0.565 0.615 0.705 ;
        RECT 1.005 0.170 1.655 0.295 ;
  END
END OAI21_1
MACRO TAP
  CLASS CORE WELLTAP ;
  FOREIGN TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.380 1.110 2.570 ;
        RECT -0.190 1.300 0.000 2.380 ;
        RECT 0.920 1.300 1.110 2.380 ;
      LAYER met1 ;
        RECT 0.000 2.210 0.920 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 0.920 0.170 ;
    END
  END VGND
  OBS
      LAYER nwell ;
        RECT 0.000 1.300 0.920 2.380 ;
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
      LAYER li1 ;
        RECT 0.375 1.755 0.545 2.285 ;
        RECT 0.375 0.095 0.545 0.625 ;
      LAYER met1 ;
        RECT 0.315 1.725 0.605 2.210 ;
        RECT 0.315 0.170 0.605 0.655 ;
  END
END TAP
MACRO TIEHI
  CLASS CORE TIEHIGH ;
  FOREIGN TIEHI ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.163800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.455 0.775 1.625 ;
    END
  END HI
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.490 0.345 2.285 ;
        RECT 0.595 1.625 0.765 2.160 ;
        RECT 0.595 1.455 0.605 1.625 ;
        RECT 0.515 1.105 0.845 1.275 ;
        RECT 0.175 0.095 0.345 0.870 ;
        RECT 0.595 0.540 0.765 1.105 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
  END
END TIEHI
MACRO TIELO
  CLASS CORE TIELOW ;
  FOREIGN TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.143000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.355 0.775 0.525 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 1.380 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 1.555 0.345 2.285 ;
        RECT 0.595 1.275 0.765 1.885 ;
        RECT 0.515 1.105 0.845 1.275 ;
        RECT 0.175 0.095 0.345 0.805 ;
        RECT 0.595 0.525 0.765 0.805 ;
        RECT 0.595 0.355 0.605 0.525 ;
      LAYER met1 ;
        RECT 0.115 1.725 0.405 2.210 ;
        RECT 0.115 0.170 0.405 0.655 ;
  END
END TIELO
MACRO XNOR2_1
  CLASS CORE ;
  FOREIGN XNOR2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.755 3.535 0.925 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.496600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.355 0.775 0.525 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 3.680 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 3.680 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.870 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.585 1.615 0.755 2.160 ;
        RECT 1.005 2.115 1.535 2.285 ;
        RECT 1.005 1.830 1.175 2.115 ;
        RECT 1.845 1.615 2.015 2.160 ;
        RECT 0.165 1.275 0.335 1.455 ;
        RECT 0.585 1.445 2.015 1.615 ;
        RECT 2.365 1.615 2.535 2.160 ;
        RECT 2.785 2.115 3.315 2.285 ;
        RECT 2.785 1.830 2.955 2.115 ;
        RECT 3.205 1.615 3.375 1.820 ;
        RECT 2.365 1.445 3.375 1.615 ;
        RECT 0.085 1.105 0.415 1.275 ;
        RECT 0.165 0.925 0.335 1.105 ;
        RECT 0.585 0.525 0.755 1.445 ;
        RECT 1.035 1.105 1.565 1.275 ;
        RECT 1.765 1.105 1.985 1.275 ;
        RECT 1.005 0.765 2.015 0.935 ;
        RECT 1.005 0.605 1.175 0.765 ;
        RECT 1.845 0.605 2.015 0.765 ;
        RECT 0.585 0.355 0.605 0.525 ;
        RECT 0.585 0.255 0.755 0.355 ;
        RECT 1.425 0.265 1.595 0.575 ;
        RECT 1.425 0.095 1.955 0.265 ;
        RECT 2.365 0.255 2.535 1.445 ;
        RECT 2.915 1.105 3.245 1.275 ;
        RECT 2.995 0.925 3.165 1.105 ;
        RECT 2.995 0.755 3.365 0.925 ;
        RECT 2.995 0.745 3.165 0.755 ;
        RECT 3.205 0.265 3.375 0.575 ;
        RECT 2.845 0.095 3.375 0.265 ;
      LAYER met1 ;
        RECT 0.945 2.085 1.595 2.210 ;
        RECT 2.725 2.085 3.375 2.210 ;
        RECT 2.335 1.945 2.565 2.070 ;
        RECT 0.135 1.805 2.565 1.945 ;
        RECT 0.135 0.865 0.365 1.805 ;
        RECT 2.335 1.420 2.565 1.805 ;
        RECT 0.975 0.575 1.625 1.305 ;
        RECT 2.965 0.575 3.195 1.335 ;
        RECT 0.975 0.435 3.195 0.575 ;
        RECT 1.365 0.170 2.015 0.295 ;
        RECT 2.785 0.170 3.435 0.295 ;
  END
END XNOR2_1
MACRO XOR2_1
  CLASS CORE ;
  FOREIGN XOR2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE lucar_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.455 3.535 1.625 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.501800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.755 0.775 0.925 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.210 3.680 2.550 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.170 3.680 0.170 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.870 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.165 1.275 0.335 1.455 ;
        RECT 0.085 1.105 0.415 1.275 ;
        RECT 0.165 0.925 0.335 1.105 ;
        RECT 0.585 0.935 0.755 2.160 ;
        RECT 1.425 2.115 1.955 2.285 ;
        RECT 1.425 1.830 1.595 2.115 ;
        RECT 1.005 1.615 1.175 1.820 ;
        RECT 1.845 1.615 2.015 1.820 ;
        RECT 1.005 1.445 2.015 1.615 ;
        RECT 1.035 1.105 1.565 1.275 ;
        RECT 1.765 1.105 1.985 1.275 ;
        RECT 2.365 0.935 2.535 2.160 ;
        RECT 2.845 2.115 3.375 2.285 ;
        RECT 3.205 1.830 3.375 2.115 ;
        RECT 2.995 1.625 3.165 1.635 ;
        RECT 2.995 1.455 3.365 1.625 ;
        RECT 2.995 1.275 3.165 1.455 ;
        RECT 2.915 1.105 3.245 1.275 ;
        RECT 0.585 0.925 2.015 0.935 ;
        RECT 0.585 0.755 0.605 0.925 ;
        RECT 0.775 0.765 2.015 0.925 ;
        RECT 0.585 0.255 0.755 0.755 ;
        RECT 1.005 0.265 1.175 0.575 ;
        RECT 1.005 0.095 1.535 0.265 ;
        RECT 1.845 0.255 2.015 0.765 ;
        RECT 2.365 0.765 3.375 0.935 ;
        RECT 2.365 0.255 2.535 0.765 ;
        RECT 3.205 0.605 3.375 0.765 ;
        RECT 2.785 0.265 2.955 0.575 ;
        RECT 2.785 0.095 3.315 0.265 ;
      LAYER met1 ;
        RECT 1.365 2.085 2.015 2.210 ;
        RECT 2.785 2.085 3.435 2.210 ;
        RECT 0.975 1.805 3.195 1.945 ;
        RECT 0.135 0.575 0.365 1.515 ;
        RECT 0.975 1.075 1.625 1.805 ;
        RECT 2.965 1.045 3.195 1.805 ;
        RECT 2.335 0.575 2.565 0.960 ;
        RECT 0.135 0.435 2.565 0.575 ;
        RECT 2.335 0.310 2.565 0.435 ;
        RECT 0.945 0.170 1.595 0.295 ;
        RECT 2.725 0.170 3.375 0.295 ;
  END
END XOR2_1
END LIBRARY

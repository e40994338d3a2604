VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO guardcell__aoi21_1
  CLASS CORE ;
  FOREIGN guardcell__aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.220000 ;
    PORT
      LAYER met1 ;
        RECT 1.520 1.905 1.840 2.165 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.220000 ;
    PORT
      LAYER met1 ;
        RECT 2.480 1.905 2.800 2.165 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.220000 ;
    PORT
      LAYER met1 ;
        RECT 1.040 1.905 1.360 2.165 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 3.360 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.657850 ;
    PORT
      LAYER met1 ;
        RECT 0.080 1.905 0.400 2.165 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 3.360 4.155 ;
        RECT 0.425 2.120 0.595 3.640 ;
        RECT 1.205 2.460 1.375 3.640 ;
        RECT 1.985 2.630 2.155 3.985 ;
        RECT 2.765 2.460 2.935 3.640 ;
        RECT 1.205 2.290 2.935 2.460 ;
        RECT 0.155 1.950 0.595 2.120 ;
        RECT 0.425 1.185 0.595 1.950 ;
        RECT 0.930 1.395 1.285 2.120 ;
        RECT 1.595 1.395 1.765 2.120 ;
        RECT 2.490 1.395 2.725 2.120 ;
        RECT 0.425 1.015 1.375 1.185 ;
        RECT 0.425 0.085 0.595 0.845 ;
        RECT 1.205 0.515 1.375 1.015 ;
        RECT 2.765 0.085 2.935 1.185 ;
        RECT 0.000 -0.085 3.360 0.085 ;
  END
END guardcell__aoi21_1

MACRO guardcell__cplxor2_1
  CLASS CORE ;
  FOREIGN guardcell__cplxor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.772500 ;
    ANTENNADIFFAREA 0.506000 ;
    PORT
      LAYER met1 ;
        RECT 1.430 1.365 1.720 1.410 ;
        RECT 2.670 1.365 2.960 1.410 ;
        RECT 1.430 1.225 2.960 1.365 ;
        RECT 1.430 1.180 1.720 1.225 ;
        RECT 2.670 1.180 2.960 1.225 ;
        RECT 1.430 0.625 1.720 0.670 ;
        RECT 2.960 0.625 3.280 0.685 ;
        RECT 3.905 0.625 4.195 0.670 ;
        RECT 1.430 0.485 4.195 0.625 ;
        RECT 1.430 0.440 1.720 0.485 ;
        RECT 2.960 0.425 3.280 0.485 ;
        RECT 3.905 0.440 4.195 0.485 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.822500 ;
    ANTENNADIFFAREA 0.368350 ;
    PORT
      LAYER met1 ;
        RECT 0.605 3.585 0.895 3.630 ;
        RECT 2.480 3.585 2.800 3.645 ;
        RECT 3.080 3.585 3.370 3.630 ;
        RECT 4.295 3.585 4.585 3.630 ;
        RECT 0.605 3.445 4.585 3.585 ;
        RECT 0.605 3.400 0.895 3.445 ;
        RECT 2.480 3.385 2.800 3.445 ;
        RECT 3.080 3.400 3.370 3.445 ;
        RECT 4.295 3.400 4.585 3.445 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 4.800 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.506000 ;
    PORT
      LAYER met1 ;
        RECT 3.440 2.150 3.760 2.165 ;
        RECT 1.845 2.105 2.135 2.150 ;
        RECT 3.440 2.105 3.785 2.150 ;
        RECT 1.845 1.965 3.785 2.105 ;
        RECT 1.845 1.920 2.135 1.965 ;
        RECT 3.440 1.920 3.785 1.965 ;
        RECT 3.440 1.905 3.760 1.920 ;
    END
  END X
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.599250 ;
    PORT
      LAYER met1 ;
        RECT 2.000 3.260 2.320 3.275 ;
        RECT 1.845 3.215 2.320 3.260 ;
        RECT 1.845 3.075 4.120 3.215 ;
        RECT 1.845 3.030 2.320 3.075 ;
        RECT 2.000 3.015 2.320 3.030 ;
        RECT 3.495 0.995 3.785 1.040 ;
        RECT 3.980 0.995 4.120 3.075 ;
        RECT 3.495 0.855 4.120 0.995 ;
        RECT 3.495 0.810 3.785 0.855 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 4.800 4.155 ;
        RECT 0.275 2.290 0.445 3.985 ;
        RECT 0.665 1.395 0.835 3.600 ;
        RECT 0.275 0.085 0.445 0.845 ;
        RECT 1.080 0.515 1.250 3.640 ;
        RECT 1.905 2.500 2.075 3.510 ;
        RECT 1.490 0.470 1.660 1.725 ;
        RECT 1.905 0.515 2.075 2.120 ;
        RECT 2.315 0.840 2.485 1.725 ;
        RECT 2.730 0.515 2.900 3.530 ;
        RECT 3.140 1.395 3.310 3.600 ;
        RECT 3.555 1.950 3.725 3.530 ;
        RECT 3.555 0.515 3.725 1.010 ;
        RECT 3.965 0.470 4.135 1.725 ;
        RECT 4.355 0.515 4.525 3.760 ;
        RECT 0.000 -0.085 4.800 0.085 ;
      LAYER met1 ;
        RECT 1.020 0.995 1.310 1.040 ;
        RECT 2.255 0.995 2.545 1.040 ;
        RECT 1.020 0.855 2.545 0.995 ;
        RECT 1.020 0.810 1.310 0.855 ;
        RECT 2.255 0.810 2.545 0.855 ;
  END
END guardcell__cplxor2_1

MACRO guardcell__fill_1
  CLASS CORE SPACER ;
  FOREIGN guardcell__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 0.480 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 0.480 4.155 ;
        RECT 0.000 -0.085 0.480 0.085 ;
  END
END guardcell__fill_1

MACRO guardcell__inv_1
  CLASS CORE ;
  FOREIGN guardcell__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 0.560 1.905 0.880 2.165 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 1.440 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.596250 ;
    PORT
      LAYER met1 ;
        RECT 1.040 1.905 1.360 2.165 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.245 2.290 0.415 3.985 ;
        RECT 1.025 2.120 1.195 3.300 ;
        RECT 0.635 1.395 0.805 2.120 ;
        RECT 1.025 1.950 1.285 2.120 ;
        RECT 0.245 0.085 0.415 1.185 ;
        RECT 1.025 0.515 1.195 1.950 ;
        RECT 0.000 -0.085 1.440 0.085 ;
  END
END guardcell__inv_1

MACRO guardcell__nand2_1
  CLASS CORE ;
  FOREIGN guardcell__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 0.560 1.905 0.880 2.165 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 1.520 1.905 1.840 2.165 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 2.400 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.618750 ;
    PORT
      LAYER met1 ;
        RECT 1.040 1.905 1.360 2.165 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 2.400 4.155 ;
        RECT 0.335 2.290 0.505 3.985 ;
        RECT 0.635 1.395 0.805 2.120 ;
        RECT 1.115 1.185 1.285 3.300 ;
        RECT 1.895 2.290 2.065 3.985 ;
        RECT 1.595 1.395 1.765 2.120 ;
        RECT 0.335 0.085 0.505 1.185 ;
        RECT 1.115 1.015 2.065 1.185 ;
        RECT 1.895 0.515 2.065 1.015 ;
        RECT 0.000 -0.085 2.400 0.085 ;
  END
END guardcell__nand2_1

MACRO guardcell__nor2_1
  CLASS CORE ;
  FOREIGN guardcell__nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 0.560 1.905 0.880 2.165 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 1.520 1.905 1.840 2.165 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 2.400 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.607500 ;
    PORT
      LAYER met1 ;
        RECT 1.040 1.905 1.360 2.165 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 2.400 4.155 ;
        RECT 0.335 2.290 0.505 3.985 ;
        RECT 1.895 2.460 2.065 3.300 ;
        RECT 1.115 2.290 2.065 2.460 ;
        RECT 0.635 1.395 0.805 2.120 ;
        RECT 0.335 0.085 0.505 1.185 ;
        RECT 1.115 0.515 1.285 2.290 ;
        RECT 1.595 1.395 1.765 2.120 ;
        RECT 1.895 0.085 2.065 1.185 ;
        RECT 0.000 -0.085 2.400 0.085 ;
  END
END guardcell__nor2_1

MACRO guardcell__tap_2
  CLASS CORE WELLTAP ;
  FOREIGN guardcell__tap_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.715 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 0.960 4.070 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 0.960 4.155 ;
        RECT 0.395 2.515 0.565 3.985 ;
        RECT 0.395 0.085 0.565 0.905 ;
        RECT 0.000 -0.085 0.960 0.085 ;
  END
END guardcell__tap_2

END LIBRARY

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

MACRO guardcell__dfrtp_1
  CLASS CORE ;
  FOREIGN guardcell__dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 4.070 ;
  SYMMETRY X Y ;
  SITE guardcell_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER met1 ;
        RECT 1.520 2.150 1.840 2.165 ;
        RECT 1.420 2.105 1.840 2.150 ;
        RECT 0.715 1.965 2.965 2.105 ;
        RECT 1.420 1.920 1.840 1.965 ;
        RECT 1.520 1.905 1.840 1.920 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.463750 ;
    PORT
      LAYER met1 ;
        RECT 2.480 1.780 2.800 1.795 ;
        RECT 2.360 1.735 2.800 1.780 ;
        RECT 3.690 1.735 3.980 1.780 ;
        RECT 2.360 1.595 3.980 1.735 ;
        RECT 2.360 1.550 2.800 1.595 ;
        RECT 3.690 1.550 3.980 1.595 ;
        RECT 2.480 1.535 2.800 1.550 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.585000 ;
    PORT
      LAYER met1 ;
        RECT 6.800 0.670 7.120 0.685 ;
        RECT 6.510 0.625 7.120 0.670 ;
        RECT 8.985 0.625 9.275 0.670 ;
        RECT 6.510 0.485 9.275 0.625 ;
        RECT 6.510 0.440 7.120 0.485 ;
        RECT 8.985 0.440 9.275 0.485 ;
        RECT 6.800 0.425 7.120 0.440 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.520 1.715 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.715 11.520 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 11.520 4.310 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.596250 ;
    PORT
      LAYER met1 ;
        RECT 7.335 0.995 7.625 1.040 ;
        RECT 8.240 0.995 8.560 1.055 ;
        RECT 10.980 0.995 11.270 1.040 ;
        RECT 7.335 0.855 11.270 0.995 ;
        RECT 7.335 0.810 7.625 0.855 ;
        RECT 8.240 0.795 8.560 0.855 ;
        RECT 10.980 0.810 11.270 0.855 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.985 11.520 4.155 ;
        RECT 0.310 0.515 0.480 3.640 ;
        RECT 0.700 1.395 0.870 3.230 ;
        RECT 1.090 2.290 1.260 3.985 ;
        RECT 1.480 1.395 1.650 2.120 ;
        RECT 1.090 0.085 1.260 1.185 ;
        RECT 1.870 0.515 2.040 3.640 ;
        RECT 2.420 2.290 2.590 3.640 ;
        RECT 2.420 0.515 2.590 1.750 ;
        RECT 2.810 1.395 2.980 3.230 ;
        RECT 3.200 2.290 3.370 3.640 ;
        RECT 3.750 1.580 3.920 3.730 ;
        RECT 4.140 1.395 4.310 3.600 ;
        RECT 3.475 0.515 3.645 1.380 ;
        RECT 4.555 1.210 4.725 3.630 ;
        RECT 6.160 3.300 6.330 3.985 ;
        RECT 4.965 1.395 5.135 2.490 ;
        RECT 5.745 1.395 5.915 3.230 ;
        RECT 6.985 2.690 7.155 3.630 ;
        RECT 5.355 0.085 5.525 0.845 ;
        RECT 6.570 0.470 6.740 1.725 ;
        RECT 7.395 0.840 7.565 1.725 ;
        RECT 7.810 0.515 7.980 2.860 ;
        RECT 8.220 1.395 8.390 3.600 ;
        RECT 8.635 3.300 8.805 3.985 ;
        RECT 9.435 2.320 9.605 3.730 ;
        RECT 10.240 2.720 10.410 3.985 ;
        RECT 8.635 0.515 8.805 2.120 ;
        RECT 9.045 0.470 9.215 1.725 ;
        RECT 9.825 1.210 9.995 1.725 ;
        RECT 10.650 1.395 10.820 2.860 ;
        RECT 10.240 0.085 10.410 1.185 ;
        RECT 11.040 0.515 11.210 3.640 ;
        RECT 0.000 -0.085 11.520 0.085 ;
      LAYER met1 ;
        RECT 0.250 3.585 0.540 3.630 ;
        RECT 4.080 3.585 4.370 3.630 ;
        RECT 8.160 3.585 8.450 3.630 ;
        RECT 0.250 3.445 8.450 3.585 ;
        RECT 0.250 3.400 0.540 3.445 ;
        RECT 4.080 3.400 4.370 3.445 ;
        RECT 8.160 3.400 8.450 3.445 ;
        RECT 0.640 3.215 0.930 3.260 ;
        RECT 1.810 3.215 2.100 3.260 ;
        RECT 2.750 3.215 3.040 3.260 ;
        RECT 5.685 3.215 5.975 3.260 ;
        RECT 0.640 3.075 5.975 3.215 ;
        RECT 0.640 3.030 0.930 3.075 ;
        RECT 1.810 3.030 2.100 3.075 ;
        RECT 2.750 3.030 3.040 3.075 ;
        RECT 5.685 3.030 5.975 3.075 ;
        RECT 3.140 2.845 3.430 2.890 ;
        RECT 6.925 2.845 7.215 2.890 ;
        RECT 7.750 2.845 8.040 2.890 ;
        RECT 10.590 2.845 10.880 2.890 ;
        RECT 3.140 2.705 10.880 2.845 ;
        RECT 3.140 2.660 3.430 2.705 ;
        RECT 6.925 2.660 7.215 2.705 ;
        RECT 7.750 2.660 8.040 2.705 ;
        RECT 10.590 2.660 10.880 2.705 ;
        RECT 2.360 2.475 2.650 2.520 ;
        RECT 4.905 2.475 5.195 2.520 ;
        RECT 9.375 2.475 9.665 2.520 ;
        RECT 2.360 2.335 9.665 2.475 ;
        RECT 2.360 2.290 2.650 2.335 ;
        RECT 4.905 2.290 5.195 2.335 ;
        RECT 8.650 2.180 8.790 2.335 ;
        RECT 9.375 2.290 9.665 2.335 ;
        RECT 8.605 1.890 8.835 2.180 ;
        RECT 3.415 1.365 3.705 1.410 ;
        RECT 4.495 1.365 4.785 1.410 ;
        RECT 9.765 1.365 10.055 1.410 ;
        RECT 3.415 1.225 10.055 1.365 ;
        RECT 3.415 1.180 3.705 1.225 ;
        RECT 4.495 1.180 4.785 1.225 ;
        RECT 9.765 1.180 10.055 1.225 ;
  END
END guardcell__dfrtp_1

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

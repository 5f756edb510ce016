# LEF abstract of pixel_array_3x3 (block pixel), written by `elpix views --block pixel`
# from the generated GDS (klayout.db); pins = the LVS netlist's, in its order.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pixel_array_3x3
  CLASS BLOCK ;
  FOREIGN pixel_array_3x3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 33.600 BY 33.600 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal4 ;
        RECT 11.340 31.800 11.580 33.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal4 ;
        RECT 8.795 31.800 9.035 33.600 ;
    END
  END VSS
  PIN AB_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 9.500 1.800 9.740 ;
    END
  END AB_0
  PIN TX_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.950 1.800 8.190 ;
    END
  END TX_0
  PIN TX2_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 8.550 1.800 8.790 ;
    END
  END TX2_0
  PIN RST_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 9.970 1.800 10.210 ;
    END
  END RST_0
  PIN ROW_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.500 1.800 7.740 ;
    END
  END ROW_0
  PIN VRST_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 10.580 1.800 10.820 ;
    END
  END VRST_0
  PIN AB_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 19.500 1.800 19.740 ;
    END
  END AB_1
  PIN TX_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 17.950 1.800 18.190 ;
    END
  END TX_1
  PIN TX2_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 18.550 1.800 18.790 ;
    END
  END TX2_1
  PIN RST_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 19.970 1.800 20.210 ;
    END
  END RST_1
  PIN ROW_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 17.500 1.800 17.740 ;
    END
  END ROW_1
  PIN VRST_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 20.580 1.800 20.820 ;
    END
  END VRST_1
  PIN AB_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 29.500 1.800 29.740 ;
    END
  END AB_2
  PIN TX_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 27.950 1.800 28.190 ;
    END
  END TX_2
  PIN TX2_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 28.550 1.800 28.790 ;
    END
  END TX2_2
  PIN RST_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 29.970 1.800 30.210 ;
    END
  END RST_2
  PIN ROW_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 27.500 1.800 27.740 ;
    END
  END ROW_2
  PIN VRST_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 30.580 1.800 30.820 ;
    END
  END VRST_2
  PIN COL_0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 9.810 0.000 10.050 1.800 ;
    END
  END COL_0
  PIN COL_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 19.810 0.000 20.050 1.800 ;
    END
  END COL_1
  PIN COL_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 29.810 0.000 30.050 1.800 ;
    END
  END COL_2
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 33.600 33.600 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 33.600 33.600 ;
    LAYER Metal3 ;
      RECT 8.665 0.550 9.165 0.850 ;
      RECT 18.665 0.550 19.165 0.850 ;
      RECT 28.665 0.550 29.165 0.850 ;
      RECT 9.780 3.250 10.080 3.750 ;
      RECT 19.780 3.250 20.080 3.750 ;
      RECT 29.780 3.250 30.080 3.750 ;
      RECT 8.765 3.550 9.065 4.050 ;
      RECT 18.765 3.550 19.065 4.050 ;
      RECT 28.765 3.550 29.065 4.050 ;
      RECT 10.260 4.890 10.560 5.390 ;
      RECT 20.260 4.890 20.560 5.390 ;
      RECT 30.260 4.890 30.560 5.390 ;
      RECT 7.620 6.660 8.120 6.960 ;
      RECT 17.620 6.660 18.120 6.960 ;
      RECT 27.620 6.660 28.120 6.960 ;
      RECT 11.270 7.290 11.650 7.670 ;
      RECT 21.270 7.290 21.650 7.670 ;
      RECT 31.270 7.290 31.650 7.670 ;
      RECT 11.270 8.380 11.650 8.760 ;
      RECT 21.270 8.380 21.650 8.760 ;
      RECT 31.270 8.380 31.650 8.760 ;
      RECT 8.110 8.520 8.610 8.820 ;
      RECT 18.110 8.520 18.610 8.820 ;
      RECT 28.110 8.520 28.610 8.820 ;
      RECT 6.390 9.470 6.890 9.770 ;
      RECT 16.390 9.470 16.890 9.770 ;
      RECT 26.390 9.470 26.890 9.770 ;
      RECT 10.820 9.840 11.120 10.340 ;
      RECT 20.820 9.840 21.120 10.340 ;
      RECT 30.820 9.840 31.120 10.340 ;
      RECT 10.260 10.550 10.760 10.850 ;
      RECT 20.260 10.550 20.760 10.850 ;
      RECT 30.260 10.550 30.760 10.850 ;
      RECT 1.800 11.350 31.800 11.650 ;
      RECT 9.780 13.250 10.080 13.750 ;
      RECT 19.780 13.250 20.080 13.750 ;
      RECT 29.780 13.250 30.080 13.750 ;
      RECT 8.765 13.550 9.065 14.050 ;
      RECT 18.765 13.550 19.065 14.050 ;
      RECT 28.765 13.550 29.065 14.050 ;
      RECT 10.260 14.890 10.560 15.390 ;
      RECT 20.260 14.890 20.560 15.390 ;
      RECT 30.260 14.890 30.560 15.390 ;
      RECT 7.620 16.660 8.120 16.960 ;
      RECT 17.620 16.660 18.120 16.960 ;
      RECT 27.620 16.660 28.120 16.960 ;
      RECT 11.270 17.290 11.650 17.670 ;
      RECT 21.270 17.290 21.650 17.670 ;
      RECT 31.270 17.290 31.650 17.670 ;
      RECT 11.270 18.380 11.650 18.760 ;
      RECT 21.270 18.380 21.650 18.760 ;
      RECT 31.270 18.380 31.650 18.760 ;
      RECT 8.110 18.520 8.610 18.820 ;
      RECT 18.110 18.520 18.610 18.820 ;
      RECT 28.110 18.520 28.610 18.820 ;
      RECT 6.390 19.470 6.890 19.770 ;
      RECT 16.390 19.470 16.890 19.770 ;
      RECT 26.390 19.470 26.890 19.770 ;
      RECT 10.820 19.840 11.120 20.340 ;
      RECT 20.820 19.840 21.120 20.340 ;
      RECT 30.820 19.840 31.120 20.340 ;
      RECT 10.260 20.550 10.760 20.850 ;
      RECT 20.260 20.550 20.760 20.850 ;
      RECT 30.260 20.550 30.760 20.850 ;
      RECT 1.800 21.350 31.800 21.650 ;
      RECT 9.780 23.250 10.080 23.750 ;
      RECT 19.780 23.250 20.080 23.750 ;
      RECT 29.780 23.250 30.080 23.750 ;
      RECT 8.765 23.550 9.065 24.050 ;
      RECT 18.765 23.550 19.065 24.050 ;
      RECT 28.765 23.550 29.065 24.050 ;
      RECT 10.260 24.890 10.560 25.390 ;
      RECT 20.260 24.890 20.560 25.390 ;
      RECT 30.260 24.890 30.560 25.390 ;
      RECT 7.620 26.660 8.120 26.960 ;
      RECT 17.620 26.660 18.120 26.960 ;
      RECT 27.620 26.660 28.120 26.960 ;
      RECT 11.270 27.290 11.650 27.670 ;
      RECT 21.270 27.290 21.650 27.670 ;
      RECT 31.270 27.290 31.650 27.670 ;
      RECT 11.270 28.380 11.650 28.760 ;
      RECT 21.270 28.380 21.650 28.760 ;
      RECT 31.270 28.380 31.650 28.760 ;
      RECT 8.110 28.520 8.610 28.820 ;
      RECT 18.110 28.520 18.610 28.820 ;
      RECT 28.110 28.520 28.610 28.820 ;
      RECT 6.390 29.470 6.890 29.770 ;
      RECT 16.390 29.470 16.890 29.770 ;
      RECT 26.390 29.470 26.890 29.770 ;
      RECT 10.820 29.840 11.120 30.340 ;
      RECT 20.820 29.840 21.120 30.340 ;
      RECT 30.820 29.840 31.120 30.340 ;
      RECT 10.260 30.550 10.760 30.850 ;
      RECT 20.260 30.550 20.760 30.850 ;
      RECT 30.260 30.550 30.760 30.850 ;
      RECT 1.800 31.350 31.800 31.650 ;
      RECT 8.665 32.750 9.165 33.050 ;
      RECT 18.665 32.750 19.165 33.050 ;
      RECT 28.665 32.750 29.165 33.050 ;
    LAYER Metal4 ;
      RECT 8.795 0.400 9.035 0.600 ;
      RECT 18.795 0.400 19.035 0.600 ;
      RECT 28.795 0.400 29.035 0.600 ;
      RECT 8.770 0.600 9.060 0.800 ;
      RECT 18.770 0.600 19.060 0.800 ;
      RECT 28.770 0.600 29.060 0.800 ;
      RECT 8.795 0.800 9.035 31.800 ;
      RECT 18.795 0.800 19.035 32.800 ;
      RECT 28.795 0.800 29.035 32.800 ;
      RECT 9.810 1.800 10.050 3.250 ;
      RECT 11.340 1.800 11.580 7.290 ;
      RECT 19.810 1.800 20.050 3.250 ;
      RECT 21.340 1.800 21.580 7.290 ;
      RECT 29.810 1.800 30.050 3.250 ;
      RECT 31.340 1.800 31.580 7.290 ;
      RECT 9.780 3.250 10.080 3.750 ;
      RECT 19.780 3.250 20.080 3.750 ;
      RECT 29.780 3.250 30.080 3.750 ;
      RECT 9.810 3.750 10.050 13.250 ;
      RECT 19.810 3.750 20.050 13.250 ;
      RECT 29.810 3.750 30.050 13.250 ;
      RECT 10.260 4.890 10.560 5.390 ;
      RECT 20.260 4.890 20.560 5.390 ;
      RECT 30.260 4.890 30.560 5.390 ;
      RECT 10.310 5.390 10.510 7.770 ;
      RECT 20.310 5.390 20.510 7.770 ;
      RECT 30.310 5.390 30.510 7.770 ;
      RECT 7.720 6.560 8.020 7.060 ;
      RECT 17.720 6.560 18.020 7.060 ;
      RECT 27.720 6.560 28.020 7.060 ;
      RECT 7.770 7.060 7.970 8.220 ;
      RECT 17.770 7.060 17.970 8.220 ;
      RECT 27.770 7.060 27.970 8.220 ;
      RECT 11.270 7.290 11.650 7.670 ;
      RECT 21.270 7.290 21.650 7.670 ;
      RECT 31.270 7.290 31.650 7.670 ;
      RECT 11.340 7.670 11.580 8.380 ;
      RECT 21.340 7.670 21.580 8.380 ;
      RECT 31.340 7.670 31.580 8.380 ;
      RECT 11.270 8.380 11.650 8.760 ;
      RECT 21.270 8.380 21.650 8.760 ;
      RECT 31.270 8.380 31.650 8.760 ;
      RECT 8.210 8.420 8.510 8.920 ;
      RECT 18.210 8.420 18.510 8.920 ;
      RECT 28.210 8.420 28.510 8.920 ;
      RECT 11.340 8.760 11.580 17.290 ;
      RECT 21.340 8.760 21.580 17.290 ;
      RECT 31.340 8.760 31.580 17.290 ;
      RECT 6.390 9.470 6.890 9.770 ;
      RECT 16.390 9.470 16.890 9.770 ;
      RECT 26.390 9.470 26.890 9.770 ;
      RECT 10.820 9.840 11.120 10.340 ;
      RECT 20.820 9.840 21.120 10.340 ;
      RECT 30.820 9.840 31.120 10.340 ;
      RECT 10.260 10.550 10.760 10.850 ;
      RECT 20.260 10.550 20.760 10.850 ;
      RECT 30.260 10.550 30.760 10.850 ;
      RECT 9.780 13.250 10.080 13.750 ;
      RECT 19.780 13.250 20.080 13.750 ;
      RECT 29.780 13.250 30.080 13.750 ;
      RECT 9.810 13.750 10.050 23.250 ;
      RECT 19.810 13.750 20.050 23.250 ;
      RECT 29.810 13.750 30.050 23.250 ;
      RECT 10.260 14.890 10.560 15.390 ;
      RECT 20.260 14.890 20.560 15.390 ;
      RECT 30.260 14.890 30.560 15.390 ;
      RECT 10.310 15.390 10.510 17.770 ;
      RECT 20.310 15.390 20.510 17.770 ;
      RECT 30.310 15.390 30.510 17.770 ;
      RECT 7.720 16.560 8.020 17.060 ;
      RECT 17.720 16.560 18.020 17.060 ;
      RECT 27.720 16.560 28.020 17.060 ;
      RECT 7.770 17.060 7.970 18.220 ;
      RECT 17.770 17.060 17.970 18.220 ;
      RECT 27.770 17.060 27.970 18.220 ;
      RECT 11.270 17.290 11.650 17.670 ;
      RECT 21.270 17.290 21.650 17.670 ;
      RECT 31.270 17.290 31.650 17.670 ;
      RECT 11.340 17.670 11.580 18.380 ;
      RECT 21.340 17.670 21.580 18.380 ;
      RECT 31.340 17.670 31.580 18.380 ;
      RECT 11.270 18.380 11.650 18.760 ;
      RECT 21.270 18.380 21.650 18.760 ;
      RECT 31.270 18.380 31.650 18.760 ;
      RECT 8.210 18.420 8.510 18.920 ;
      RECT 18.210 18.420 18.510 18.920 ;
      RECT 28.210 18.420 28.510 18.920 ;
      RECT 11.340 18.760 11.580 27.290 ;
      RECT 21.340 18.760 21.580 27.290 ;
      RECT 31.340 18.760 31.580 27.290 ;
      RECT 6.390 19.470 6.890 19.770 ;
      RECT 16.390 19.470 16.890 19.770 ;
      RECT 26.390 19.470 26.890 19.770 ;
      RECT 10.820 19.840 11.120 20.340 ;
      RECT 20.820 19.840 21.120 20.340 ;
      RECT 30.820 19.840 31.120 20.340 ;
      RECT 10.260 20.550 10.760 20.850 ;
      RECT 20.260 20.550 20.760 20.850 ;
      RECT 30.260 20.550 30.760 20.850 ;
      RECT 9.780 23.250 10.080 23.750 ;
      RECT 19.780 23.250 20.080 23.750 ;
      RECT 29.780 23.250 30.080 23.750 ;
      RECT 9.810 23.750 10.050 31.800 ;
      RECT 19.810 23.750 20.050 31.800 ;
      RECT 29.810 23.750 30.050 31.800 ;
      RECT 10.260 24.890 10.560 25.390 ;
      RECT 20.260 24.890 20.560 25.390 ;
      RECT 30.260 24.890 30.560 25.390 ;
      RECT 10.310 25.390 10.510 27.770 ;
      RECT 20.310 25.390 20.510 27.770 ;
      RECT 30.310 25.390 30.510 27.770 ;
      RECT 7.720 26.560 8.020 27.060 ;
      RECT 17.720 26.560 18.020 27.060 ;
      RECT 27.720 26.560 28.020 27.060 ;
      RECT 7.770 27.060 7.970 28.220 ;
      RECT 17.770 27.060 17.970 28.220 ;
      RECT 27.770 27.060 27.970 28.220 ;
      RECT 11.270 27.290 11.650 27.670 ;
      RECT 21.270 27.290 21.650 27.670 ;
      RECT 31.270 27.290 31.650 27.670 ;
      RECT 11.340 27.670 11.580 28.380 ;
      RECT 21.340 27.670 21.580 28.380 ;
      RECT 31.340 27.670 31.580 28.380 ;
      RECT 11.270 28.380 11.650 28.760 ;
      RECT 21.270 28.380 21.650 28.760 ;
      RECT 31.270 28.380 31.650 28.760 ;
      RECT 8.210 28.420 8.510 28.920 ;
      RECT 18.210 28.420 18.510 28.920 ;
      RECT 28.210 28.420 28.510 28.920 ;
      RECT 11.340 28.760 11.580 31.800 ;
      RECT 21.340 28.760 21.580 33.600 ;
      RECT 31.340 28.760 31.580 33.600 ;
      RECT 6.390 29.470 6.890 29.770 ;
      RECT 16.390 29.470 16.890 29.770 ;
      RECT 26.390 29.470 26.890 29.770 ;
      RECT 10.820 29.840 11.120 30.340 ;
      RECT 20.820 29.840 21.120 30.340 ;
      RECT 30.820 29.840 31.120 30.340 ;
      RECT 10.260 30.550 10.760 30.850 ;
      RECT 20.260 30.550 20.760 30.850 ;
      RECT 30.260 30.550 30.760 30.850 ;
      RECT 8.770 32.800 8.795 33.000 ;
      RECT 9.035 32.800 9.060 33.000 ;
      RECT 18.770 32.800 19.060 33.000 ;
      RECT 28.770 32.800 29.060 33.000 ;
      RECT 18.795 33.000 19.035 33.600 ;
      RECT 28.795 33.000 29.035 33.600 ;
    LAYER Metal5 ;
      RECT 1.800 7.500 31.800 7.740 ;
      RECT 1.800 7.950 31.800 8.190 ;
      RECT 1.800 8.550 31.800 8.790 ;
      RECT 1.800 9.500 31.800 9.740 ;
      RECT 1.800 9.970 31.800 10.210 ;
      RECT 1.800 10.580 31.800 10.820 ;
      RECT 1.800 17.500 31.800 17.740 ;
      RECT 1.800 17.950 31.800 18.190 ;
      RECT 1.800 18.550 31.800 18.790 ;
      RECT 1.800 19.500 31.800 19.740 ;
      RECT 1.800 19.970 31.800 20.210 ;
      RECT 1.800 20.580 31.800 20.820 ;
      RECT 1.800 27.500 31.800 27.740 ;
      RECT 1.800 27.950 31.800 28.190 ;
      RECT 1.800 28.550 31.800 28.790 ;
      RECT 1.800 29.500 31.800 29.740 ;
      RECT 1.800 29.970 31.800 30.210 ;
      RECT 1.800 30.580 31.800 30.820 ;
  END
END pixel_array_3x3

END LIBRARY

# LEF abstract of pixel (block pixel), written by `elpix views --block pixel`
# from the generated GDS (klayout.db); pins = the LVS netlist's, in its order.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pixel
  CLASS BLOCK ;
  FOREIGN pixel 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal4 ;
        RECT 9.540 0.000 9.780 10.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal4 ;
        RECT 6.995 0.000 7.235 10.000 ;
    END
  END VSS
  PIN VRST
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 8.780 10.000 9.020 ;
    END
  END VRST
  PIN AB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.700 10.000 7.940 ;
    END
  END AB
  PIN TX
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 6.150 10.000 6.390 ;
    END
  END TX
  PIN TX2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 6.750 10.000 6.990 ;
    END
  END TX2
  PIN RST
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 8.170 10.000 8.410 ;
    END
  END RST
  PIN ROW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 5.700 10.000 5.940 ;
    END
  END ROW
  PIN COL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 8.010 0.000 8.250 10.000 ;
    END
  END COL
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 10.000 10.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 10.000 10.000 ;
    LAYER Metal3 ;
      RECT 7.980 1.450 8.280 1.950 ;
      RECT 6.965 1.750 7.265 2.250 ;
      RECT 8.460 3.090 8.760 3.590 ;
      RECT 5.820 4.860 6.320 5.160 ;
      RECT 9.470 5.490 9.850 5.870 ;
      RECT 9.470 6.580 9.850 6.960 ;
      RECT 6.310 6.720 6.810 7.020 ;
      RECT 4.590 7.670 5.090 7.970 ;
      RECT 9.020 8.040 9.320 8.540 ;
      RECT 8.460 8.750 8.960 9.050 ;
      RECT 0.000 9.550 10.000 9.850 ;
    LAYER Metal4 ;
      RECT 7.980 1.450 8.010 1.950 ;
      RECT 8.250 1.450 8.280 1.950 ;
      RECT 8.460 3.090 8.760 3.590 ;
      RECT 8.510 3.590 8.710 5.970 ;
      RECT 5.920 4.760 6.220 5.260 ;
      RECT 5.970 5.260 6.170 6.420 ;
      RECT 9.470 5.490 9.540 5.870 ;
      RECT 9.780 5.490 9.850 5.870 ;
      RECT 9.470 6.580 9.540 6.960 ;
      RECT 9.780 6.580 9.850 6.960 ;
      RECT 6.410 6.620 6.710 7.120 ;
      RECT 4.590 7.670 5.090 7.970 ;
      RECT 9.020 8.040 9.320 8.540 ;
      RECT 8.460 8.750 8.960 9.050 ;
    LAYER Metal5 ;
  END
END pixel

END LIBRARY

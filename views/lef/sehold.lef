VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sehold_inv_x1
  CLASS CORE ;
  FOREIGN sehold_inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.860 1.090 2.760 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.480 0.830 4.660 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 0.330 2.920 0.830 3.220 ;
        RECT 0.330 1.400 0.830 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 0.700 0.340 0.830 0.520 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 2.760 1.150 4.410 ;
        RECT 1.090 1.860 1.150 2.760 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.590 1.150 1.860 ;
  END
END sehold_inv_x1

MACRO sehold_inv_x2
  CLASS CORE ;
  FOREIGN sehold_inv_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.483600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.860 1.090 2.760 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.480 0.830 4.660 ;
        RECT 1.210 4.480 1.340 4.660 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 1.210 3.220 1.340 3.360 ;
        RECT 0.330 2.920 1.340 3.220 ;
        RECT 0.330 1.400 1.340 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 1.210 1.260 1.340 1.400 ;
        RECT 0.700 0.340 0.830 0.520 ;
        RECT 1.210 0.340 1.340 0.520 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 2.760 1.150 4.410 ;
        RECT 1.400 3.430 1.660 4.800 ;
        RECT 1.090 1.860 1.150 2.760 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.590 1.150 1.860 ;
        RECT 1.400 0.240 1.660 1.190 ;
  END
END sehold_inv_x2

MACRO sehold_inv_x4
  CLASS CORE ;
  FOREIGN sehold_inv_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 3.360 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.967200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.860 1.090 2.760 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.480 0.830 4.660 ;
        RECT 1.210 4.480 1.340 4.660 ;
        RECT 1.720 4.480 1.850 4.660 ;
        RECT 2.230 4.480 2.360 4.660 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 1.210 3.220 1.340 3.360 ;
        RECT 1.720 3.220 1.850 3.360 ;
        RECT 2.230 3.220 2.360 3.360 ;
        RECT 0.330 2.920 2.360 3.220 ;
        RECT 0.330 1.400 2.360 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 1.210 1.260 1.340 1.400 ;
        RECT 1.720 1.260 1.850 1.400 ;
        RECT 2.230 1.260 2.360 1.400 ;
        RECT 0.700 0.340 0.830 0.520 ;
        RECT 1.210 0.340 1.340 0.520 ;
        RECT 1.720 0.340 1.850 0.520 ;
        RECT 2.230 0.340 2.360 0.520 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 2.760 1.150 4.410 ;
        RECT 1.400 3.430 1.660 4.800 ;
        RECT 1.090 2.440 1.150 2.760 ;
        RECT 1.910 2.440 2.170 4.410 ;
        RECT 2.420 3.430 2.680 4.800 ;
        RECT 1.090 2.180 2.170 2.440 ;
        RECT 1.090 1.860 1.150 2.180 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.590 1.150 1.860 ;
        RECT 1.400 0.240 1.660 1.190 ;
        RECT 1.910 0.590 2.170 2.180 ;
        RECT 2.420 0.240 2.680 1.190 ;
  END
END sehold_inv_x4

MACRO sehold_buf_x2
  CLASS CORE ;
  FOREIGN sehold_buf_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 3.360 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.161200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 1.860 2.050 2.760 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 1.720 4.480 1.850 4.660 ;
        RECT 2.230 4.480 2.360 4.660 ;
        RECT 0.700 4.100 0.830 4.280 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 1.720 3.220 1.850 3.360 ;
        RECT 2.230 3.220 2.360 3.360 ;
        RECT 0.330 2.920 0.830 3.220 ;
        RECT 1.380 2.920 2.360 3.220 ;
        RECT 0.330 1.400 0.830 1.700 ;
        RECT 1.380 1.400 2.360 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 1.720 1.260 1.850 1.400 ;
        RECT 2.230 1.260 2.360 1.400 ;
        RECT 0.700 0.580 0.830 0.760 ;
        RECT 1.720 0.340 1.850 0.520 ;
        RECT 2.230 0.340 2.360 0.520 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 3.200 1.150 4.030 ;
        RECT 1.400 3.430 1.660 4.800 ;
        RECT 0.890 2.940 1.660 3.200 ;
        RECT 0.890 1.680 1.150 2.940 ;
        RECT 1.910 2.760 2.170 4.410 ;
        RECT 2.420 3.430 2.680 4.800 ;
        RECT 2.050 1.860 2.170 2.760 ;
        RECT 0.890 1.420 1.660 1.680 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.830 1.150 1.420 ;
        RECT 1.400 0.240 1.660 1.190 ;
        RECT 1.910 0.590 2.170 1.860 ;
        RECT 2.420 0.240 2.680 1.190 ;
  END
END sehold_buf_x2

MACRO sehold_buf_x8
  CLASS CORE ;
  FOREIGN sehold_buf_x8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 7.200 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 7.200 0.240 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.483600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.827200 ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 1.860 2.530 2.760 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.480 0.830 4.660 ;
        RECT 1.210 4.480 1.340 4.660 ;
        RECT 2.230 4.480 2.360 4.660 ;
        RECT 2.740 4.480 2.870 4.660 ;
        RECT 3.250 4.480 3.380 4.660 ;
        RECT 3.760 4.480 3.890 4.660 ;
        RECT 4.270 4.480 4.400 4.660 ;
        RECT 4.780 4.480 4.910 4.660 ;
        RECT 5.290 4.480 5.420 4.660 ;
        RECT 5.800 4.480 5.930 4.660 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 1.210 3.220 1.340 3.360 ;
        RECT 2.230 3.220 2.360 3.360 ;
        RECT 2.740 3.220 2.870 3.360 ;
        RECT 3.250 3.220 3.380 3.360 ;
        RECT 3.760 3.220 3.890 3.360 ;
        RECT 4.270 3.220 4.400 3.360 ;
        RECT 4.780 3.220 4.910 3.360 ;
        RECT 5.290 3.220 5.420 3.360 ;
        RECT 5.800 3.220 5.930 3.360 ;
        RECT 0.330 2.920 1.340 3.220 ;
        RECT 1.890 2.920 5.930 3.220 ;
        RECT 0.330 1.400 1.340 1.700 ;
        RECT 1.890 1.400 5.930 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 1.210 1.260 1.340 1.400 ;
        RECT 2.230 1.260 2.360 1.400 ;
        RECT 2.740 1.260 2.870 1.400 ;
        RECT 3.250 1.260 3.380 1.400 ;
        RECT 3.760 1.260 3.890 1.400 ;
        RECT 4.270 1.260 4.400 1.400 ;
        RECT 4.780 1.260 4.910 1.400 ;
        RECT 5.290 1.260 5.420 1.400 ;
        RECT 5.800 1.260 5.930 1.400 ;
        RECT 0.700 0.340 0.830 0.520 ;
        RECT 1.210 0.340 1.340 0.520 ;
        RECT 2.230 0.340 2.360 0.520 ;
        RECT 2.740 0.340 2.870 0.520 ;
        RECT 3.250 0.340 3.380 0.520 ;
        RECT 3.760 0.340 3.890 0.520 ;
        RECT 4.270 0.340 4.400 0.520 ;
        RECT 4.780 0.340 4.910 0.520 ;
        RECT 5.290 0.340 5.420 0.520 ;
        RECT 5.800 0.340 5.930 0.520 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 3.200 1.150 4.410 ;
        RECT 1.400 3.430 1.660 4.800 ;
        RECT 1.910 3.430 2.170 4.800 ;
        RECT 0.890 2.940 2.170 3.200 ;
        RECT 0.890 1.680 1.150 2.940 ;
        RECT 2.420 2.760 2.680 4.410 ;
        RECT 2.930 3.430 3.190 4.800 ;
        RECT 2.530 2.440 2.680 2.760 ;
        RECT 3.440 2.440 3.700 4.410 ;
        RECT 3.950 3.430 4.210 4.800 ;
        RECT 4.460 2.440 4.720 4.410 ;
        RECT 4.970 3.430 5.230 4.800 ;
        RECT 5.480 2.440 5.740 4.410 ;
        RECT 5.990 3.430 6.250 4.800 ;
        RECT 2.530 2.180 5.740 2.440 ;
        RECT 2.530 1.860 2.680 2.180 ;
        RECT 0.890 1.420 2.170 1.680 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.590 1.150 1.420 ;
        RECT 1.400 0.240 1.660 1.190 ;
        RECT 1.910 0.240 2.170 1.190 ;
        RECT 2.420 0.590 2.680 1.860 ;
        RECT 2.930 0.240 3.190 1.190 ;
        RECT 3.440 0.590 3.700 2.180 ;
        RECT 3.950 0.240 4.210 1.190 ;
        RECT 4.460 0.590 4.720 2.180 ;
        RECT 4.970 0.240 5.230 1.190 ;
        RECT 5.480 0.590 5.740 2.180 ;
        RECT 5.990 0.240 6.250 1.190 ;
  END
END sehold_buf_x8

MACRO sehold_tiehi
  CLASS CORE ;
  FOREIGN sehold_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.065000 ;
    ANTENNADIFFAREA 0.224400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.420 0.610 3.950 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.020 0.830 4.200 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 0.700 2.920 1.170 3.220 ;
        RECT 0.330 1.400 0.830 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 0.700 0.580 0.830 0.760 ;
      LAYER Metal1 ;
        RECT 0.610 3.430 0.640 3.950 ;
        RECT 0.890 3.430 1.150 4.800 ;
        RECT 0.380 0.240 0.640 1.190 ;
        RECT 0.890 0.830 1.150 3.200 ;
  END
END sehold_tiehi

MACRO sehold_tielo
  CLASS CORE ;
  FOREIGN sehold_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.085800 ;
    ANTENNADIFFAREA 0.170000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.830 0.610 3.200 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.700 4.020 0.830 4.200 ;
        RECT 0.700 3.220 0.830 3.360 ;
        RECT 0.330 2.920 0.830 3.220 ;
        RECT 0.700 1.400 1.170 1.700 ;
        RECT 0.700 1.260 0.830 1.400 ;
        RECT 0.700 0.580 0.830 0.760 ;
      LAYER Metal1 ;
        RECT 0.380 3.430 0.640 4.800 ;
        RECT 0.890 1.420 1.150 3.950 ;
        RECT 0.610 0.830 0.640 1.190 ;
        RECT 0.890 0.240 1.150 1.190 ;
  END
END sehold_tielo

MACRO sehold_fill_1
  CLASS CORE ;
  FOREIGN sehold_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.480 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END sehold_fill_1

MACRO sehold_fill_2
  CLASS CORE ;
  FOREIGN sehold_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
END sehold_fill_2

MACRO sehold_fill_4
  CLASS CORE ;
  FOREIGN sehold_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END sehold_fill_4

MACRO sehold_tap
  CLASS CORE ;
  FOREIGN sehold_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.350 2.570 0.610 4.800 ;
        RECT 0.350 0.240 0.610 2.050 ;
  END
END sehold_tap

MACRO sehold_acff_x1
  CLASS CORE ;
  FOREIGN sehold_acff_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 11.040 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VSS
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.375 0.610 3.245 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.239200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.670 0.420 4.930 4.590 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 10.430 1.910 10.690 2.710 ;
    END
  END Q
  OBS
      LAYER GatPoly ;
        RECT 3.375 4.295 3.675 4.595 ;
        RECT 5.925 4.295 6.225 4.595 ;
        RECT 10.090 4.480 10.220 4.660 ;
        RECT 0.910 3.910 1.040 4.090 ;
        RECT 1.930 3.910 2.060 4.090 ;
        RECT 2.950 3.860 3.080 4.040 ;
        RECT 3.460 3.860 3.590 4.295 ;
        RECT 3.970 3.860 4.100 4.040 ;
        RECT 5.500 3.860 5.630 4.040 ;
        RECT 6.010 3.860 6.140 4.295 ;
        RECT 6.520 3.860 6.650 4.040 ;
        RECT 7.540 3.910 7.670 4.090 ;
        RECT 8.560 3.660 8.690 3.840 ;
        RECT 0.910 3.220 1.040 3.360 ;
        RECT 1.930 3.220 2.060 3.360 ;
        RECT 2.950 3.220 3.080 3.360 ;
        RECT 0.570 2.920 1.040 3.220 ;
        RECT 1.590 2.920 2.060 3.220 ;
        RECT 2.610 2.920 3.080 3.220 ;
        RECT 3.460 3.180 3.590 3.360 ;
        RECT 3.970 3.220 4.100 3.360 ;
        RECT 5.500 3.220 5.630 3.360 ;
        RECT 3.970 2.920 5.630 3.220 ;
        RECT 6.010 3.180 6.140 3.360 ;
        RECT 6.520 3.220 6.650 3.360 ;
        RECT 7.540 3.220 7.670 3.360 ;
        RECT 8.560 3.220 8.690 3.360 ;
        RECT 10.090 3.220 10.220 3.360 ;
        RECT 6.520 2.920 6.990 3.220 ;
        RECT 7.540 2.920 8.010 3.220 ;
        RECT 8.560 2.920 9.030 3.220 ;
        RECT 9.750 2.920 10.220 3.220 ;
        RECT 0.570 1.400 1.040 1.700 ;
        RECT 1.590 1.400 2.060 1.700 ;
        RECT 0.910 1.260 1.040 1.400 ;
        RECT 1.930 1.260 2.060 1.400 ;
        RECT 3.460 1.260 3.590 1.440 ;
        RECT 3.970 1.400 5.630 1.700 ;
        RECT 3.970 1.260 4.100 1.400 ;
        RECT 5.500 1.260 5.630 1.400 ;
        RECT 6.010 1.260 6.140 1.440 ;
        RECT 6.945 1.400 7.245 1.700 ;
        RECT 7.455 1.400 7.755 1.700 ;
        RECT 8.475 1.400 8.775 1.700 ;
        RECT 8.985 1.400 9.285 1.700 ;
        RECT 9.750 1.400 10.220 1.700 ;
        RECT 7.030 1.260 7.160 1.400 ;
        RECT 7.540 1.260 7.670 1.400 ;
        RECT 8.560 1.260 8.690 1.400 ;
        RECT 9.070 1.260 9.200 1.400 ;
        RECT 10.090 1.260 10.220 1.400 ;
        RECT 0.910 0.660 1.040 0.840 ;
        RECT 1.930 0.660 2.060 0.840 ;
        RECT 3.460 0.715 3.590 0.840 ;
        RECT 3.375 0.415 3.675 0.715 ;
        RECT 3.970 0.660 4.100 0.840 ;
        RECT 5.500 0.660 5.630 0.840 ;
        RECT 6.010 0.715 6.140 0.840 ;
        RECT 5.925 0.415 6.225 0.715 ;
        RECT 7.030 0.660 7.160 0.840 ;
        RECT 7.540 0.660 7.670 0.840 ;
        RECT 8.560 0.780 8.690 0.960 ;
        RECT 9.070 0.780 9.200 0.960 ;
        RECT 10.090 0.340 10.220 0.520 ;
      LAYER Metal1 ;
        RECT 0.590 3.430 0.850 4.800 ;
        RECT 0.610 2.895 0.850 3.245 ;
        RECT 1.100 3.200 1.360 3.840 ;
        RECT 1.610 3.430 1.870 4.800 ;
        RECT 2.120 3.765 2.380 3.840 ;
        RECT 2.090 3.475 2.410 3.765 ;
        RECT 1.610 3.215 1.870 3.245 ;
        RECT 1.580 3.200 1.900 3.215 ;
        RECT 1.100 2.940 1.900 3.200 ;
        RECT 1.355 2.925 1.900 2.940 ;
        RECT 1.355 2.895 1.870 2.925 ;
        RECT 1.355 1.725 1.615 2.895 ;
        RECT 2.120 2.205 2.380 3.475 ;
        RECT 2.630 3.430 2.890 4.800 ;
        RECT 3.110 4.575 3.685 4.590 ;
        RECT 4.130 4.575 4.450 4.590 ;
        RECT 3.110 4.315 4.450 4.575 ;
        RECT 3.110 4.300 3.685 4.315 ;
        RECT 4.130 4.300 4.450 4.315 ;
        RECT 5.150 4.300 5.470 4.590 ;
        RECT 5.660 4.300 6.235 4.590 ;
        RECT 2.630 3.215 2.890 3.245 ;
        RECT 2.600 2.925 2.920 3.215 ;
        RECT 2.630 2.895 2.890 2.925 ;
        RECT 2.090 1.915 2.410 2.205 ;
        RECT 2.600 1.915 2.920 2.205 ;
        RECT 0.610 1.375 0.850 1.725 ;
        RECT 1.355 1.695 1.870 1.725 ;
        RECT 1.355 1.680 1.900 1.695 ;
        RECT 1.100 1.420 1.900 1.680 ;
        RECT 0.590 0.240 0.850 1.190 ;
        RECT 1.100 0.910 1.360 1.420 ;
        RECT 1.580 1.405 1.900 1.420 ;
        RECT 1.610 1.375 1.870 1.405 ;
        RECT 1.610 0.240 1.870 1.190 ;
        RECT 2.090 0.900 2.410 1.190 ;
        RECT 2.630 1.175 2.890 1.915 ;
        RECT 3.140 1.680 3.400 3.790 ;
        RECT 3.650 3.200 3.910 3.790 ;
        RECT 4.160 3.765 4.420 3.790 ;
        RECT 4.130 3.475 4.450 3.765 ;
        RECT 4.160 3.430 4.420 3.475 ;
        RECT 5.180 3.430 5.440 4.300 ;
        RECT 4.130 3.200 4.450 3.215 ;
        RECT 5.690 3.200 5.950 3.790 ;
        RECT 6.200 3.765 6.460 3.790 ;
        RECT 6.170 3.475 6.490 3.765 ;
        RECT 6.200 3.430 6.460 3.475 ;
        RECT 6.710 3.430 6.970 4.800 ;
        RECT 7.220 3.765 7.480 3.840 ;
        RECT 7.190 3.475 7.510 3.765 ;
        RECT 7.220 3.430 7.480 3.475 ;
        RECT 7.730 3.430 7.990 4.800 ;
        RECT 6.710 3.215 6.970 3.245 ;
        RECT 6.680 3.200 7.000 3.215 ;
        RECT 7.730 3.200 7.990 3.245 ;
        RECT 8.240 3.200 8.500 3.750 ;
        RECT 8.750 3.430 9.010 4.800 ;
        RECT 9.770 3.430 10.030 4.800 ;
        RECT 8.750 3.215 9.010 3.245 ;
        RECT 3.650 2.940 4.450 3.200 ;
        RECT 3.650 2.205 3.910 2.940 ;
        RECT 4.130 2.925 4.450 2.940 ;
        RECT 5.180 2.940 6.460 3.200 ;
        RECT 5.180 2.710 5.440 2.940 ;
        RECT 5.150 2.420 5.470 2.710 ;
        RECT 5.660 2.420 5.980 2.710 ;
        RECT 3.620 1.915 3.940 2.205 ;
        RECT 4.130 1.915 4.450 2.205 ;
        RECT 5.690 2.190 5.950 2.420 ;
        RECT 5.435 1.930 5.950 2.190 ;
        RECT 3.620 1.680 3.940 1.695 ;
        RECT 3.140 1.420 3.940 1.680 ;
        RECT 3.620 1.405 3.940 1.420 ;
        RECT 3.140 1.175 3.400 1.190 ;
        RECT 2.630 0.915 3.400 1.175 ;
        RECT 3.140 0.910 3.400 0.915 ;
        RECT 3.650 0.910 3.910 1.405 ;
        RECT 4.160 0.910 4.420 1.915 ;
        RECT 5.435 1.680 5.695 1.930 ;
        RECT 5.180 1.420 5.695 1.680 ;
        RECT 6.200 1.680 6.460 2.940 ;
        RECT 6.680 2.925 7.225 3.200 ;
        RECT 6.710 2.895 7.225 2.925 ;
        RECT 7.730 2.940 8.500 3.200 ;
        RECT 8.720 3.200 9.040 3.215 ;
        RECT 9.770 3.200 10.030 3.245 ;
        RECT 8.720 2.940 10.030 3.200 ;
        RECT 7.730 2.895 8.245 2.940 ;
        RECT 8.720 2.925 9.040 2.940 ;
        RECT 8.750 2.895 9.010 2.925 ;
        RECT 6.965 2.695 7.225 2.895 ;
        RECT 6.965 2.435 7.735 2.695 ;
        RECT 6.965 1.680 7.225 1.725 ;
        RECT 6.200 1.420 7.225 1.680 ;
        RECT 5.180 0.910 5.440 1.420 ;
        RECT 5.660 0.900 5.980 1.190 ;
        RECT 6.200 0.910 6.460 1.420 ;
        RECT 6.965 1.375 7.225 1.420 ;
        RECT 7.475 1.375 7.735 2.435 ;
        RECT 7.985 2.205 8.245 2.895 ;
        RECT 7.955 1.915 8.275 2.205 ;
        RECT 9.230 2.190 9.550 2.205 ;
        RECT 8.495 1.930 9.550 2.190 ;
        RECT 7.985 1.680 8.245 1.915 ;
        RECT 8.495 1.680 8.755 1.930 ;
        RECT 9.230 1.915 9.550 1.930 ;
        RECT 7.985 1.420 8.755 1.680 ;
        RECT 8.495 1.375 8.755 1.420 ;
        RECT 9.005 1.680 9.265 1.725 ;
        RECT 9.770 1.695 10.030 2.940 ;
        RECT 10.280 2.710 10.540 4.410 ;
        RECT 10.280 2.435 10.430 2.710 ;
        RECT 10.280 1.910 10.430 2.190 ;
        RECT 9.740 1.680 10.060 1.695 ;
        RECT 9.005 1.420 10.060 1.680 ;
        RECT 9.005 1.375 9.265 1.420 ;
        RECT 9.740 1.405 10.060 1.420 ;
        RECT 9.770 1.375 10.030 1.405 ;
        RECT 6.680 0.900 7.000 1.190 ;
        RECT 2.600 0.695 2.920 0.710 ;
        RECT 3.365 0.695 3.685 0.710 ;
        RECT 2.600 0.435 3.685 0.695 ;
        RECT 2.600 0.420 2.920 0.435 ;
        RECT 3.365 0.420 3.685 0.435 ;
        RECT 5.150 0.695 5.470 0.710 ;
        RECT 5.915 0.695 6.235 0.710 ;
        RECT 5.150 0.435 6.235 0.695 ;
        RECT 5.150 0.420 5.470 0.435 ;
        RECT 5.915 0.420 6.235 0.435 ;
        RECT 7.220 0.240 7.480 1.190 ;
        RECT 7.730 0.710 7.990 1.190 ;
        RECT 8.240 0.710 8.500 1.190 ;
        RECT 7.700 0.420 8.020 0.710 ;
        RECT 8.210 0.420 8.530 0.710 ;
        RECT 8.750 0.240 9.010 1.190 ;
        RECT 9.230 0.900 9.550 1.190 ;
        RECT 9.770 0.240 10.030 1.190 ;
        RECT 10.280 0.590 10.540 1.910 ;
      LAYER Metal2 ;
        RECT 3.125 4.545 3.415 4.590 ;
        RECT 1.640 4.345 3.415 4.545 ;
        RECT 1.640 3.215 1.840 4.345 ;
        RECT 3.125 4.300 3.415 4.345 ;
        RECT 4.145 4.545 4.435 4.590 ;
        RECT 5.165 4.545 5.455 4.590 ;
        RECT 4.145 4.345 5.455 4.545 ;
        RECT 4.145 4.300 4.435 4.345 ;
        RECT 5.165 4.300 5.455 4.345 ;
        RECT 5.675 4.300 5.965 4.590 ;
        RECT 6.740 4.345 9.490 4.545 ;
        RECT 2.105 3.720 2.395 3.765 ;
        RECT 4.145 3.720 4.435 3.765 ;
        RECT 5.720 3.720 5.920 4.300 ;
        RECT 2.105 3.520 5.920 3.720 ;
        RECT 6.185 3.720 6.475 3.765 ;
        RECT 6.740 3.720 6.940 4.345 ;
        RECT 6.185 3.520 6.940 3.720 ;
        RECT 7.205 3.720 7.495 3.765 ;
        RECT 7.205 3.520 8.980 3.720 ;
        RECT 2.105 3.475 2.395 3.520 ;
        RECT 4.145 3.475 4.435 3.520 ;
        RECT 6.185 3.475 6.475 3.520 ;
        RECT 7.205 3.475 7.495 3.520 ;
        RECT 1.595 2.925 1.885 3.215 ;
        RECT 2.615 3.170 2.905 3.215 ;
        RECT 4.145 3.170 4.435 3.215 ;
        RECT 6.695 3.170 6.985 3.215 ;
        RECT 2.615 2.970 3.880 3.170 ;
        RECT 2.615 2.925 2.905 2.970 ;
        RECT 3.680 2.665 3.880 2.970 ;
        RECT 4.145 2.970 6.985 3.170 ;
        RECT 4.145 2.925 4.435 2.970 ;
        RECT 6.695 2.925 6.985 2.970 ;
        RECT 5.165 2.665 5.455 2.710 ;
        RECT 3.680 2.465 5.455 2.665 ;
        RECT 5.165 2.420 5.455 2.465 ;
        RECT 5.675 2.665 5.965 2.710 ;
        RECT 7.250 2.665 7.450 3.475 ;
        RECT 8.780 3.215 8.980 3.520 ;
        RECT 8.735 2.925 9.025 3.215 ;
        RECT 9.290 2.665 9.490 4.345 ;
        RECT 5.675 2.465 7.450 2.665 ;
        RECT 8.525 2.465 9.490 2.665 ;
        RECT 5.675 2.420 5.965 2.465 ;
        RECT 2.105 1.915 2.395 2.205 ;
        RECT 2.615 2.160 2.905 2.205 ;
        RECT 3.635 2.160 3.925 2.205 ;
        RECT 2.615 1.960 3.925 2.160 ;
        RECT 2.615 1.915 2.905 1.960 ;
        RECT 3.635 1.915 3.925 1.960 ;
        RECT 4.145 2.160 4.435 2.205 ;
        RECT 7.970 2.160 8.260 2.205 ;
        RECT 4.145 1.960 8.260 2.160 ;
        RECT 4.145 1.915 4.435 1.960 ;
        RECT 7.970 1.915 8.260 1.960 ;
        RECT 1.595 1.405 1.885 1.695 ;
        RECT 1.640 0.665 1.840 1.405 ;
        RECT 2.150 1.190 2.350 1.915 ;
        RECT 3.635 1.650 3.925 1.695 ;
        RECT 8.525 1.650 8.725 2.465 ;
        RECT 9.245 1.915 9.535 2.205 ;
        RECT 3.635 1.450 6.430 1.650 ;
        RECT 3.635 1.405 3.925 1.450 ;
        RECT 2.105 1.145 2.395 1.190 ;
        RECT 2.105 0.945 5.410 1.145 ;
        RECT 2.105 0.900 2.395 0.945 ;
        RECT 5.210 0.710 5.410 0.945 ;
        RECT 5.675 0.900 5.965 1.190 ;
        RECT 6.230 1.145 6.430 1.450 ;
        RECT 8.270 1.450 8.725 1.650 ;
        RECT 6.695 1.145 6.985 1.190 ;
        RECT 8.270 1.145 8.470 1.450 ;
        RECT 9.290 1.190 9.490 1.915 ;
        RECT 9.755 1.405 10.045 1.695 ;
        RECT 6.230 0.945 6.985 1.145 ;
        RECT 6.695 0.900 6.985 0.945 ;
        RECT 7.760 0.945 8.470 1.145 ;
        RECT 2.615 0.665 2.905 0.710 ;
        RECT 1.640 0.465 2.905 0.665 ;
        RECT 2.615 0.420 2.905 0.465 ;
        RECT 5.165 0.420 5.455 0.710 ;
        RECT 5.720 0.665 5.920 0.900 ;
        RECT 7.760 0.710 7.960 0.945 ;
        RECT 9.245 0.900 9.535 1.190 ;
        RECT 7.715 0.665 8.005 0.710 ;
        RECT 5.720 0.465 8.005 0.665 ;
        RECT 7.715 0.420 8.005 0.465 ;
        RECT 8.225 0.665 8.515 0.710 ;
        RECT 9.800 0.665 10.000 1.405 ;
        RECT 8.225 0.465 10.000 0.665 ;
        RECT 8.225 0.420 8.515 0.465 ;
  END
END sehold_acff_x1

MACRO sehold_tgff_x1
  CLASS CORE ;
  FOREIGN sehold_tgff_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sehold_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 11.040 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VSS
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.375 0.610 3.245 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126100 ;
    PORT
      LAYER Metal1 ;
        RECT 5.630 1.375 5.890 3.245 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 10.430 1.910 10.690 2.710 ;
    END
  END Q
  OBS
      LAYER GatPoly ;
        RECT 1.845 4.295 2.145 4.595 ;
        RECT 6.945 4.295 7.245 4.595 ;
        RECT 7.455 4.295 7.755 4.595 ;
        RECT 10.090 4.480 10.220 4.660 ;
        RECT 0.910 3.910 1.040 4.090 ;
        RECT 1.420 3.910 1.550 4.090 ;
        RECT 1.930 3.910 2.060 4.295 ;
        RECT 2.440 3.910 2.570 4.090 ;
        RECT 2.950 3.910 3.080 4.090 ;
        RECT 4.480 3.910 4.610 4.090 ;
        RECT 4.990 3.910 5.120 4.090 ;
        RECT 7.030 3.910 7.160 4.295 ;
        RECT 7.540 3.910 7.670 4.295 ;
        RECT 8.050 3.910 8.180 4.090 ;
        RECT 8.560 3.910 8.690 4.090 ;
        RECT 0.910 3.220 1.040 3.360 ;
        RECT 1.420 3.220 1.550 3.360 ;
        RECT 0.570 2.920 1.040 3.220 ;
        RECT 1.335 2.920 1.635 3.220 ;
        RECT 1.930 3.180 2.060 3.360 ;
        RECT 2.440 3.220 2.570 3.360 ;
        RECT 2.950 3.220 3.080 3.360 ;
        RECT 4.480 3.220 4.610 3.360 ;
        RECT 4.990 3.220 5.120 3.360 ;
        RECT 2.355 2.920 2.655 3.220 ;
        RECT 2.865 2.920 3.165 3.220 ;
        RECT 4.395 2.920 4.695 3.220 ;
        RECT 4.990 2.920 5.970 3.220 ;
        RECT 7.030 3.180 7.160 3.360 ;
        RECT 7.540 3.180 7.670 3.360 ;
        RECT 8.050 3.220 8.180 3.360 ;
        RECT 8.560 3.220 8.690 3.360 ;
        RECT 10.090 3.220 10.220 3.360 ;
        RECT 7.965 2.920 8.265 3.220 ;
        RECT 8.475 2.920 8.775 3.220 ;
        RECT 9.750 2.920 10.220 3.220 ;
        RECT 0.570 1.400 1.040 1.700 ;
        RECT 1.335 1.400 1.635 1.700 ;
        RECT 0.910 1.260 1.040 1.400 ;
        RECT 1.420 1.260 1.550 1.400 ;
        RECT 1.930 1.260 2.060 1.440 ;
        RECT 2.355 1.400 2.655 1.700 ;
        RECT 2.865 1.400 3.165 1.700 ;
        RECT 4.395 1.400 4.695 1.700 ;
        RECT 4.990 1.400 5.970 1.700 ;
        RECT 2.440 1.260 2.570 1.400 ;
        RECT 2.950 1.260 3.080 1.400 ;
        RECT 4.480 1.260 4.610 1.400 ;
        RECT 4.990 1.260 5.120 1.400 ;
        RECT 7.030 1.260 7.160 1.440 ;
        RECT 7.540 1.260 7.670 1.440 ;
        RECT 7.965 1.400 8.265 1.700 ;
        RECT 8.475 1.400 8.775 1.700 ;
        RECT 9.750 1.400 10.220 1.700 ;
        RECT 8.050 1.260 8.180 1.400 ;
        RECT 8.560 1.260 8.690 1.400 ;
        RECT 10.090 1.260 10.220 1.400 ;
        RECT 0.910 0.660 1.040 0.840 ;
        RECT 1.420 0.660 1.550 0.840 ;
        RECT 1.930 0.715 2.060 0.840 ;
        RECT 1.845 0.415 2.145 0.715 ;
        RECT 2.440 0.660 2.570 0.840 ;
        RECT 2.950 0.660 3.080 0.840 ;
        RECT 4.480 0.660 4.610 0.840 ;
        RECT 4.990 0.660 5.120 0.840 ;
        RECT 7.030 0.715 7.160 0.840 ;
        RECT 7.540 0.715 7.670 0.840 ;
        RECT 6.945 0.415 7.245 0.715 ;
        RECT 7.455 0.415 7.755 0.715 ;
        RECT 8.050 0.660 8.180 0.840 ;
        RECT 8.560 0.660 8.690 0.840 ;
        RECT 10.090 0.340 10.220 0.520 ;
      LAYER Metal1 ;
        RECT 0.590 3.430 0.850 4.800 ;
        RECT 1.835 4.300 2.410 4.590 ;
        RECT 1.100 3.765 1.360 3.840 ;
        RECT 1.610 3.765 1.870 3.840 ;
        RECT 1.070 3.475 1.390 3.765 ;
        RECT 1.580 3.475 1.900 3.765 ;
        RECT 1.100 3.430 1.360 3.475 ;
        RECT 1.610 3.430 1.870 3.475 ;
        RECT 2.120 3.430 2.380 3.840 ;
        RECT 2.630 3.430 2.890 4.800 ;
        RECT 3.110 4.575 3.430 4.590 ;
        RECT 3.110 4.315 3.910 4.575 ;
        RECT 3.110 4.300 3.430 4.315 ;
        RECT 3.140 3.765 3.400 3.840 ;
        RECT 3.110 3.475 3.430 3.765 ;
        RECT 3.140 3.430 3.400 3.475 ;
        RECT 0.610 2.895 0.850 3.245 ;
        RECT 1.355 3.200 1.615 3.245 ;
        RECT 2.375 3.215 2.635 3.245 ;
        RECT 2.885 3.215 3.145 3.245 ;
        RECT 1.355 2.940 2.125 3.200 ;
        RECT 1.355 2.895 1.615 2.940 ;
        RECT 1.865 2.695 2.125 2.940 ;
        RECT 2.345 2.925 2.665 3.215 ;
        RECT 2.855 2.925 3.175 3.215 ;
        RECT 3.650 3.200 3.910 4.315 ;
        RECT 4.160 3.765 4.420 3.840 ;
        RECT 4.130 3.475 4.450 3.765 ;
        RECT 4.160 3.430 4.420 3.475 ;
        RECT 4.670 3.430 4.930 4.800 ;
        RECT 6.935 4.575 7.255 4.590 ;
        RECT 5.690 4.315 7.255 4.575 ;
        RECT 5.180 3.750 5.440 3.840 ;
        RECT 5.690 3.750 5.950 4.315 ;
        RECT 5.180 3.490 5.950 3.750 ;
        RECT 4.415 3.200 4.675 3.245 ;
        RECT 5.180 3.200 5.440 3.490 ;
        RECT 3.650 2.940 5.440 3.200 ;
        RECT 2.375 2.895 2.635 2.925 ;
        RECT 2.885 2.895 3.145 2.925 ;
        RECT 3.875 2.695 4.195 2.710 ;
        RECT 1.865 2.435 4.195 2.695 ;
        RECT 3.875 2.420 4.195 2.435 ;
        RECT 4.415 2.190 4.675 2.940 ;
        RECT 5.890 2.895 5.950 3.245 ;
        RECT 6.200 2.695 6.460 4.315 ;
        RECT 6.935 4.300 7.255 4.315 ;
        RECT 7.445 4.300 7.765 4.590 ;
        RECT 6.710 3.215 6.970 3.840 ;
        RECT 7.220 3.765 7.480 3.840 ;
        RECT 7.190 3.475 7.510 3.765 ;
        RECT 7.220 3.430 7.480 3.475 ;
        RECT 7.730 3.430 7.990 3.840 ;
        RECT 8.240 3.430 8.500 4.800 ;
        RECT 8.750 3.750 9.010 3.840 ;
        RECT 8.750 3.430 9.265 3.750 ;
        RECT 9.770 3.430 10.030 4.800 ;
        RECT 6.710 2.940 7.255 3.215 ;
        RECT 6.935 2.925 7.255 2.940 ;
        RECT 7.985 2.710 8.245 3.245 ;
        RECT 8.495 3.215 8.755 3.245 ;
        RECT 8.465 2.925 8.785 3.215 ;
        RECT 9.005 3.200 9.265 3.430 ;
        RECT 9.770 3.200 10.030 3.245 ;
        RECT 9.005 2.940 10.030 3.200 ;
        RECT 7.445 2.695 7.765 2.710 ;
        RECT 6.200 2.435 7.765 2.695 ;
        RECT 7.445 2.420 7.765 2.435 ;
        RECT 7.955 2.420 8.275 2.710 ;
        RECT 8.495 2.190 8.755 2.925 ;
        RECT 1.610 1.930 4.675 2.190 ;
        RECT 1.610 1.725 1.870 1.930 ;
        RECT 0.610 1.375 0.850 1.725 ;
        RECT 1.355 1.420 1.870 1.725 ;
        RECT 2.375 1.695 2.635 1.725 ;
        RECT 2.885 1.695 3.145 1.725 ;
        RECT 1.355 1.375 1.615 1.420 ;
        RECT 2.345 1.405 2.665 1.695 ;
        RECT 2.855 1.405 3.175 1.695 ;
        RECT 3.365 1.405 3.685 1.695 ;
        RECT 3.875 1.405 4.195 1.695 ;
        RECT 4.415 1.680 4.675 1.930 ;
        RECT 7.220 1.930 8.755 2.190 ;
        RECT 4.415 1.420 5.440 1.680 ;
        RECT 2.375 1.375 2.635 1.405 ;
        RECT 2.885 1.375 3.145 1.405 ;
        RECT 3.395 1.190 3.655 1.405 ;
        RECT 0.590 0.240 0.850 1.190 ;
        RECT 1.070 0.900 1.390 1.190 ;
        RECT 1.580 0.900 1.900 1.190 ;
        RECT 2.085 0.910 2.415 1.190 ;
        RECT 1.835 0.420 2.410 0.710 ;
        RECT 2.630 0.240 2.890 1.190 ;
        RECT 3.140 0.910 3.655 1.190 ;
        RECT 3.905 1.190 4.165 1.405 ;
        RECT 4.415 1.375 4.675 1.420 ;
        RECT 3.905 0.915 4.420 1.190 ;
        RECT 4.160 0.910 4.420 0.915 ;
        RECT 3.395 0.695 3.655 0.910 ;
        RECT 4.130 0.695 4.450 0.710 ;
        RECT 3.395 0.435 4.450 0.695 ;
        RECT 4.130 0.420 4.450 0.435 ;
        RECT 4.670 0.240 4.930 1.190 ;
        RECT 5.180 0.910 5.440 1.420 ;
        RECT 5.890 1.375 5.950 1.725 ;
        RECT 6.680 1.175 7.000 1.190 ;
        RECT 5.690 0.915 7.000 1.175 ;
        RECT 5.150 0.695 5.470 0.710 ;
        RECT 5.690 0.695 5.950 0.915 ;
        RECT 6.680 0.900 7.000 0.915 ;
        RECT 7.220 0.910 7.480 1.930 ;
        RECT 7.985 1.695 8.245 1.725 ;
        RECT 7.955 1.405 8.275 1.695 ;
        RECT 7.985 1.375 8.245 1.405 ;
        RECT 8.495 1.375 8.755 1.930 ;
        RECT 9.515 2.895 10.030 2.940 ;
        RECT 9.515 1.725 9.775 2.895 ;
        RECT 10.280 2.710 10.540 4.410 ;
        RECT 10.280 2.435 10.430 2.710 ;
        RECT 10.280 1.910 10.430 2.190 ;
        RECT 9.515 1.680 10.030 1.725 ;
        RECT 9.260 1.420 10.030 1.680 ;
        RECT 7.695 0.910 8.025 1.190 ;
        RECT 5.150 0.435 5.950 0.695 ;
        RECT 6.170 0.695 6.490 0.710 ;
        RECT 6.935 0.695 7.255 0.710 ;
        RECT 6.170 0.435 7.255 0.695 ;
        RECT 5.150 0.420 5.470 0.435 ;
        RECT 6.170 0.420 6.490 0.435 ;
        RECT 6.935 0.420 7.255 0.435 ;
        RECT 7.445 0.420 7.765 0.710 ;
        RECT 8.240 0.240 8.500 1.190 ;
        RECT 8.720 1.175 9.040 1.190 ;
        RECT 9.260 1.175 9.520 1.420 ;
        RECT 9.770 1.375 10.030 1.420 ;
        RECT 8.720 0.915 9.520 1.175 ;
        RECT 8.720 0.900 9.040 0.915 ;
        RECT 9.770 0.240 10.030 1.190 ;
        RECT 10.280 0.590 10.540 1.910 ;
      LAYER Metal2 ;
        RECT 2.105 4.545 2.395 4.590 ;
        RECT 3.125 4.545 3.415 4.590 ;
        RECT 7.460 4.545 7.750 4.590 ;
        RECT 2.105 4.345 3.415 4.545 ;
        RECT 2.105 4.300 2.395 4.345 ;
        RECT 3.125 4.300 3.415 4.345 ;
        RECT 4.190 4.345 7.750 4.545 ;
        RECT 4.190 3.765 4.390 4.345 ;
        RECT 1.085 3.475 1.375 3.765 ;
        RECT 1.595 3.720 1.885 3.765 ;
        RECT 3.125 3.720 3.415 3.765 ;
        RECT 4.145 3.720 4.435 3.765 ;
        RECT 1.595 3.475 2.095 3.720 ;
        RECT 1.130 3.170 1.330 3.475 ;
        RECT 1.130 2.970 1.585 3.170 ;
        RECT 1.385 2.160 1.585 2.970 ;
        RECT 1.130 1.960 1.585 2.160 ;
        RECT 1.130 1.190 1.330 1.960 ;
        RECT 1.895 1.190 2.095 3.475 ;
        RECT 2.405 3.520 3.625 3.720 ;
        RECT 2.405 3.215 2.605 3.520 ;
        RECT 3.125 3.475 3.625 3.520 ;
        RECT 2.360 2.925 2.650 3.215 ;
        RECT 2.870 2.925 3.160 3.215 ;
        RECT 2.405 1.695 2.605 2.925 ;
        RECT 2.915 1.695 3.115 2.925 ;
        RECT 3.425 1.695 3.625 3.475 ;
        RECT 3.935 3.475 4.435 3.720 ;
        RECT 3.935 2.710 4.135 3.475 ;
        RECT 3.890 2.420 4.180 2.710 ;
        RECT 3.935 1.695 4.135 2.420 ;
        RECT 6.485 2.160 6.685 4.345 ;
        RECT 7.460 4.300 7.750 4.345 ;
        RECT 7.205 3.720 7.495 3.765 ;
        RECT 7.205 3.520 8.725 3.720 ;
        RECT 7.205 3.475 7.495 3.520 ;
        RECT 8.525 3.215 8.725 3.520 ;
        RECT 6.950 2.925 7.240 3.215 ;
        RECT 8.480 2.925 8.770 3.215 ;
        RECT 6.230 1.960 6.685 2.160 ;
        RECT 2.360 1.405 2.650 1.695 ;
        RECT 2.870 1.405 3.160 1.695 ;
        RECT 3.380 1.405 3.670 1.695 ;
        RECT 3.890 1.405 4.180 1.695 ;
        RECT 1.085 0.900 1.375 1.190 ;
        RECT 1.595 1.145 2.095 1.190 ;
        RECT 2.915 1.145 3.115 1.405 ;
        RECT 3.935 1.145 4.135 1.405 ;
        RECT 1.595 0.945 3.115 1.145 ;
        RECT 3.425 0.945 4.135 1.145 ;
        RECT 1.595 0.900 1.885 0.945 ;
        RECT 2.105 0.665 2.395 0.710 ;
        RECT 3.425 0.665 3.625 0.945 ;
        RECT 6.230 0.710 6.430 1.960 ;
        RECT 6.995 1.190 7.195 2.925 ;
        RECT 7.460 2.420 7.750 2.710 ;
        RECT 7.970 2.420 8.260 2.710 ;
        RECT 6.695 0.945 7.195 1.190 ;
        RECT 6.695 0.900 6.985 0.945 ;
        RECT 7.505 0.710 7.705 2.420 ;
        RECT 8.015 1.695 8.215 2.420 ;
        RECT 7.970 1.405 8.260 1.695 ;
        RECT 8.015 1.145 8.215 1.405 ;
        RECT 8.735 1.145 9.025 1.190 ;
        RECT 8.015 0.945 9.025 1.145 ;
        RECT 8.735 0.900 9.025 0.945 ;
        RECT 2.105 0.465 3.625 0.665 ;
        RECT 4.145 0.665 4.435 0.710 ;
        RECT 5.165 0.665 5.455 0.710 ;
        RECT 4.145 0.465 5.455 0.665 ;
        RECT 2.105 0.420 2.395 0.465 ;
        RECT 4.145 0.420 4.435 0.465 ;
        RECT 5.165 0.420 5.455 0.465 ;
        RECT 6.185 0.420 6.475 0.710 ;
        RECT 7.460 0.420 7.750 0.710 ;
  END
END sehold_tgff_x1

END LIBRARY

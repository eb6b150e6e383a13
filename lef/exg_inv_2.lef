VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO exg_inv_2
  CLASS CORE ;
  FOREIGN exg_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE exg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.540800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 1.790 1.730 2.580 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.790400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 1.050 2.730 1.570 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 4.800 7.780 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 2.180 6.560 2.310 6.740 ;
        RECT 2.690 6.560 2.820 6.740 ;
        RECT 1.470 6.130 1.770 6.380 ;
        RECT 2.180 6.130 2.310 6.200 ;
        RECT 2.690 6.130 2.820 6.200 ;
        RECT 1.470 6.000 2.820 6.130 ;
        RECT 1.470 4.530 2.820 4.660 ;
        RECT 1.470 4.210 1.770 4.530 ;
        RECT 2.180 4.460 2.310 4.530 ;
        RECT 2.690 4.460 2.820 4.530 ;
        RECT 1.470 3.030 1.770 3.350 ;
        RECT 2.180 3.030 2.310 3.100 ;
        RECT 2.690 3.030 2.820 3.100 ;
        RECT 1.470 2.900 2.820 3.030 ;
        RECT 1.470 1.430 2.820 1.560 ;
        RECT 1.470 1.180 1.770 1.430 ;
        RECT 2.180 1.360 2.310 1.430 ;
        RECT 2.690 1.360 2.820 1.430 ;
        RECT 2.180 0.820 2.310 1.000 ;
        RECT 2.690 0.820 2.820 1.000 ;
      LAYER Metal1 ;
        RECT 1.170 5.950 1.330 7.340 ;
        RECT 1.170 4.180 1.330 4.800 ;
        RECT 1.510 4.230 1.730 6.360 ;
        RECT 1.910 6.250 2.070 7.340 ;
        RECT 2.250 6.770 2.510 7.120 ;
        RECT 1.930 5.450 2.190 5.800 ;
        RECT 1.930 4.860 2.190 5.210 ;
        RECT 1.910 4.000 2.070 4.440 ;
        RECT 2.370 4.180 2.630 6.510 ;
        RECT 2.930 6.250 3.090 7.340 ;
        RECT 3.390 6.960 3.650 7.120 ;
        RECT 3.440 5.800 3.600 6.960 ;
        RECT 2.810 5.640 3.650 5.800 ;
        RECT 2.810 4.860 3.650 5.020 ;
        RECT 2.930 4.000 3.090 4.440 ;
        RECT 3.440 4.180 3.600 4.860 ;
        RECT 1.170 2.760 1.330 3.380 ;
        RECT 1.510 2.580 1.730 3.330 ;
        RECT 1.910 3.120 2.070 3.560 ;
        RECT 1.930 2.350 2.190 2.700 ;
        RECT 1.170 0.220 1.330 1.610 ;
        RECT 1.510 1.200 1.730 1.790 ;
        RECT 1.930 1.760 2.190 2.110 ;
        RECT 2.370 1.570 2.630 3.380 ;
        RECT 2.930 3.120 3.090 3.560 ;
        RECT 3.440 2.700 3.600 3.380 ;
        RECT 2.810 2.540 3.650 2.700 ;
        RECT 2.810 1.760 3.650 1.920 ;
        RECT 1.910 0.220 2.070 1.310 ;
        RECT 2.250 0.440 2.510 0.790 ;
        RECT 2.930 0.220 3.090 1.310 ;
        RECT 3.440 0.600 3.600 1.760 ;
        RECT 3.390 0.440 3.650 0.600 ;
  END
END exg_inv_2
END LIBRARY


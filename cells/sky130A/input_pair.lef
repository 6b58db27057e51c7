VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 47.350 BY 11.220 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 44.505 4.275 44.825 7.945 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.525 3.275 2.845 6.945 ;
    END
  END drain_p
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 45.105 5.130 45.425 8.800 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.925 2.420 2.245 6.090 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.125 3.775 3.445 7.445 ;
    END
  END tail
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.525 9.695 45.825 10.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 10.685 46.815 11.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 47.225 0.535 ;
      RECT 0.125 0.535 0.535 10.685 ;
      RECT 0.125 10.685 47.225 11.095 ;
      RECT 1.115 1.115 46.235 1.525 ;
      RECT 1.115 1.525 1.525 9.695 ;
      RECT 1.115 9.695 46.235 10.105 ;
      RECT 1.525 5.125 4.770 5.455 ;
      RECT 1.525 5.765 4.770 6.095 ;
      RECT 3.830 2.920 4.000 4.950 ;
      RECT 3.830 6.270 4.000 8.300 ;
      RECT 4.100 5.125 4.770 5.455 ;
      RECT 4.100 5.765 4.770 6.095 ;
      RECT 4.870 2.920 5.040 4.950 ;
      RECT 4.870 6.270 5.040 8.300 ;
      RECT 5.140 2.415 5.810 2.745 ;
      RECT 5.140 2.415 42.210 2.745 ;
      RECT 5.140 8.475 5.810 8.805 ;
      RECT 5.140 8.475 42.210 8.805 ;
      RECT 5.355 2.460 5.595 2.700 ;
      RECT 5.910 2.920 6.080 4.950 ;
      RECT 5.910 6.270 6.080 8.300 ;
      RECT 6.180 5.125 6.850 5.455 ;
      RECT 6.180 5.125 41.170 5.455 ;
      RECT 6.180 5.765 6.850 6.095 ;
      RECT 6.180 5.765 41.170 6.095 ;
      RECT 6.395 5.810 6.635 6.050 ;
      RECT 6.950 2.920 7.120 4.950 ;
      RECT 6.950 6.270 7.120 8.300 ;
      RECT 7.220 5.125 7.890 5.455 ;
      RECT 7.220 5.765 7.890 6.095 ;
      RECT 7.990 2.920 8.160 4.950 ;
      RECT 7.990 6.270 8.160 8.300 ;
      RECT 8.260 2.415 8.930 2.745 ;
      RECT 8.260 8.475 8.930 8.805 ;
      RECT 9.030 2.920 9.200 4.950 ;
      RECT 9.030 6.270 9.200 8.300 ;
      RECT 9.300 2.415 9.970 2.745 ;
      RECT 9.300 8.475 9.970 8.805 ;
      RECT 10.070 2.920 10.240 4.950 ;
      RECT 10.070 6.270 10.240 8.300 ;
      RECT 10.340 5.125 11.010 5.455 ;
      RECT 10.340 5.765 11.010 6.095 ;
      RECT 11.110 2.920 11.280 4.950 ;
      RECT 11.110 6.270 11.280 8.300 ;
      RECT 11.380 5.125 12.050 5.455 ;
      RECT 11.380 5.765 12.050 6.095 ;
      RECT 12.150 2.920 12.320 4.950 ;
      RECT 12.150 6.270 12.320 8.300 ;
      RECT 12.420 2.415 13.090 2.745 ;
      RECT 12.420 8.475 13.090 8.805 ;
      RECT 13.190 2.920 13.360 4.950 ;
      RECT 13.190 6.270 13.360 8.300 ;
      RECT 13.460 2.415 14.130 2.745 ;
      RECT 13.460 8.475 14.130 8.805 ;
      RECT 14.230 2.920 14.400 4.950 ;
      RECT 14.230 6.270 14.400 8.300 ;
      RECT 14.500 5.125 15.170 5.455 ;
      RECT 14.500 5.765 15.170 6.095 ;
      RECT 15.270 2.920 15.440 4.950 ;
      RECT 15.270 6.270 15.440 8.300 ;
      RECT 15.540 5.125 16.210 5.455 ;
      RECT 15.540 5.765 16.210 6.095 ;
      RECT 16.310 2.920 16.480 4.950 ;
      RECT 16.310 6.270 16.480 8.300 ;
      RECT 16.580 2.415 17.250 2.745 ;
      RECT 16.580 8.475 17.250 8.805 ;
      RECT 17.350 2.920 17.520 4.950 ;
      RECT 17.350 6.270 17.520 8.300 ;
      RECT 17.620 2.415 18.290 2.745 ;
      RECT 17.620 8.475 18.290 8.805 ;
      RECT 18.390 2.920 18.560 4.950 ;
      RECT 18.390 6.270 18.560 8.300 ;
      RECT 18.660 5.125 19.330 5.455 ;
      RECT 18.660 5.765 19.330 6.095 ;
      RECT 19.430 2.920 19.600 4.950 ;
      RECT 19.430 6.270 19.600 8.300 ;
      RECT 19.700 5.125 20.370 5.455 ;
      RECT 19.700 5.765 20.370 6.095 ;
      RECT 20.470 2.920 20.640 4.950 ;
      RECT 20.470 6.270 20.640 8.300 ;
      RECT 20.740 2.415 21.410 2.745 ;
      RECT 20.740 8.475 21.410 8.805 ;
      RECT 21.510 2.920 21.680 4.950 ;
      RECT 21.510 6.270 21.680 8.300 ;
      RECT 21.780 2.415 22.450 2.745 ;
      RECT 21.780 8.475 22.450 8.805 ;
      RECT 22.550 2.920 22.720 4.950 ;
      RECT 22.550 6.270 22.720 8.300 ;
      RECT 22.820 5.125 23.490 5.455 ;
      RECT 22.820 5.765 23.490 6.095 ;
      RECT 23.590 2.920 23.760 4.950 ;
      RECT 23.590 6.270 23.760 8.300 ;
      RECT 23.860 5.125 24.530 5.455 ;
      RECT 23.860 5.765 24.530 6.095 ;
      RECT 24.630 2.920 24.800 4.950 ;
      RECT 24.630 6.270 24.800 8.300 ;
      RECT 24.900 2.415 25.570 2.745 ;
      RECT 24.900 8.475 25.570 8.805 ;
      RECT 25.670 2.920 25.840 4.950 ;
      RECT 25.670 6.270 25.840 8.300 ;
      RECT 25.940 2.415 26.610 2.745 ;
      RECT 25.940 8.475 26.610 8.805 ;
      RECT 26.710 2.920 26.880 4.950 ;
      RECT 26.710 6.270 26.880 8.300 ;
      RECT 26.980 5.125 27.650 5.455 ;
      RECT 26.980 5.765 27.650 6.095 ;
      RECT 27.750 2.920 27.920 4.950 ;
      RECT 27.750 6.270 27.920 8.300 ;
      RECT 28.020 5.125 28.690 5.455 ;
      RECT 28.020 5.765 28.690 6.095 ;
      RECT 28.790 2.920 28.960 4.950 ;
      RECT 28.790 6.270 28.960 8.300 ;
      RECT 29.060 2.415 29.730 2.745 ;
      RECT 29.060 8.475 29.730 8.805 ;
      RECT 29.830 2.920 30.000 4.950 ;
      RECT 29.830 6.270 30.000 8.300 ;
      RECT 30.100 2.415 30.770 2.745 ;
      RECT 30.100 8.475 30.770 8.805 ;
      RECT 30.870 2.920 31.040 4.950 ;
      RECT 30.870 6.270 31.040 8.300 ;
      RECT 31.140 5.125 31.810 5.455 ;
      RECT 31.140 5.765 31.810 6.095 ;
      RECT 31.910 2.920 32.080 4.950 ;
      RECT 31.910 6.270 32.080 8.300 ;
      RECT 32.180 5.125 32.850 5.455 ;
      RECT 32.180 5.765 32.850 6.095 ;
      RECT 32.950 2.920 33.120 4.950 ;
      RECT 32.950 6.270 33.120 8.300 ;
      RECT 33.220 2.415 33.890 2.745 ;
      RECT 33.220 8.475 33.890 8.805 ;
      RECT 33.990 2.920 34.160 4.950 ;
      RECT 33.990 6.270 34.160 8.300 ;
      RECT 34.260 2.415 34.930 2.745 ;
      RECT 34.260 8.475 34.930 8.805 ;
      RECT 35.030 2.920 35.200 4.950 ;
      RECT 35.030 6.270 35.200 8.300 ;
      RECT 35.300 5.125 35.970 5.455 ;
      RECT 35.300 5.765 35.970 6.095 ;
      RECT 36.070 2.920 36.240 4.950 ;
      RECT 36.070 6.270 36.240 8.300 ;
      RECT 36.340 5.125 37.010 5.455 ;
      RECT 36.340 5.765 37.010 6.095 ;
      RECT 37.110 2.920 37.280 4.950 ;
      RECT 37.110 6.270 37.280 8.300 ;
      RECT 37.380 2.415 38.050 2.745 ;
      RECT 37.380 8.475 38.050 8.805 ;
      RECT 38.150 2.920 38.320 4.950 ;
      RECT 38.150 6.270 38.320 8.300 ;
      RECT 38.420 2.415 39.090 2.745 ;
      RECT 38.420 8.475 39.090 8.805 ;
      RECT 39.190 2.920 39.360 4.950 ;
      RECT 39.190 6.270 39.360 8.300 ;
      RECT 39.460 5.125 40.130 5.455 ;
      RECT 39.460 5.765 40.130 6.095 ;
      RECT 40.230 2.920 40.400 4.950 ;
      RECT 40.230 6.270 40.400 8.300 ;
      RECT 40.500 5.125 41.170 5.455 ;
      RECT 40.500 5.765 41.170 6.095 ;
      RECT 40.715 5.170 40.955 5.410 ;
      RECT 41.270 2.920 41.440 4.950 ;
      RECT 41.270 6.270 41.440 8.300 ;
      RECT 41.540 2.415 42.210 2.745 ;
      RECT 41.540 8.475 42.210 8.805 ;
      RECT 41.755 8.520 41.995 8.760 ;
      RECT 42.310 2.920 42.480 4.950 ;
      RECT 42.310 6.270 42.480 8.300 ;
      RECT 42.580 5.125 43.250 5.455 ;
      RECT 42.580 5.125 45.825 5.455 ;
      RECT 42.580 5.765 43.250 6.095 ;
      RECT 42.580 5.765 45.825 6.095 ;
      RECT 43.350 2.920 43.520 4.950 ;
      RECT 43.350 6.270 43.520 8.300 ;
      RECT 45.825 1.525 46.235 9.695 ;
      RECT 46.815 0.535 47.225 10.685 ;
    LAYER met1 ;
      RECT 0.535 0.125 46.815 0.535 ;
      RECT 1.525 1.115 45.825 1.525 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.785 3.070 4.045 4.800 ;
      RECT 3.785 6.420 4.045 8.150 ;
      RECT 4.795 3.275 5.115 3.595 ;
      RECT 4.795 7.625 5.115 7.945 ;
      RECT 4.825 3.070 5.085 4.800 ;
      RECT 4.825 6.420 5.085 8.150 ;
      RECT 5.315 2.420 5.635 2.740 ;
      RECT 5.835 3.775 6.155 4.095 ;
      RECT 5.835 7.125 6.155 7.445 ;
      RECT 5.865 3.070 6.125 4.800 ;
      RECT 5.865 6.420 6.125 8.150 ;
      RECT 6.355 5.770 6.675 6.090 ;
      RECT 6.875 4.275 7.195 4.595 ;
      RECT 6.875 6.625 7.195 6.945 ;
      RECT 6.905 3.070 7.165 4.800 ;
      RECT 6.905 6.420 7.165 8.150 ;
      RECT 7.915 3.775 8.235 4.095 ;
      RECT 7.915 7.125 8.235 7.445 ;
      RECT 7.945 3.070 8.205 4.800 ;
      RECT 7.945 6.420 8.205 8.150 ;
      RECT 8.955 3.275 9.275 3.595 ;
      RECT 8.955 7.625 9.275 7.945 ;
      RECT 8.985 3.070 9.245 4.800 ;
      RECT 8.985 6.420 9.245 8.150 ;
      RECT 9.995 3.775 10.315 4.095 ;
      RECT 9.995 7.125 10.315 7.445 ;
      RECT 10.025 3.070 10.285 4.800 ;
      RECT 10.025 6.420 10.285 8.150 ;
      RECT 11.035 4.275 11.355 4.595 ;
      RECT 11.035 6.625 11.355 6.945 ;
      RECT 11.065 3.070 11.325 4.800 ;
      RECT 11.065 6.420 11.325 8.150 ;
      RECT 12.075 3.775 12.395 4.095 ;
      RECT 12.075 7.125 12.395 7.445 ;
      RECT 12.105 3.070 12.365 4.800 ;
      RECT 12.105 6.420 12.365 8.150 ;
      RECT 13.115 3.275 13.435 3.595 ;
      RECT 13.115 7.625 13.435 7.945 ;
      RECT 13.145 3.070 13.405 4.800 ;
      RECT 13.145 6.420 13.405 8.150 ;
      RECT 14.155 3.775 14.475 4.095 ;
      RECT 14.155 7.125 14.475 7.445 ;
      RECT 14.185 3.070 14.445 4.800 ;
      RECT 14.185 6.420 14.445 8.150 ;
      RECT 15.195 4.275 15.515 4.595 ;
      RECT 15.195 6.625 15.515 6.945 ;
      RECT 15.225 3.070 15.485 4.800 ;
      RECT 15.225 6.420 15.485 8.150 ;
      RECT 16.235 3.775 16.555 4.095 ;
      RECT 16.235 7.125 16.555 7.445 ;
      RECT 16.265 3.070 16.525 4.800 ;
      RECT 16.265 6.420 16.525 8.150 ;
      RECT 17.275 3.275 17.595 3.595 ;
      RECT 17.275 7.625 17.595 7.945 ;
      RECT 17.305 3.070 17.565 4.800 ;
      RECT 17.305 6.420 17.565 8.150 ;
      RECT 18.315 3.775 18.635 4.095 ;
      RECT 18.315 7.125 18.635 7.445 ;
      RECT 18.345 3.070 18.605 4.800 ;
      RECT 18.345 6.420 18.605 8.150 ;
      RECT 19.355 4.275 19.675 4.595 ;
      RECT 19.355 6.625 19.675 6.945 ;
      RECT 19.385 3.070 19.645 4.800 ;
      RECT 19.385 6.420 19.645 8.150 ;
      RECT 20.395 3.775 20.715 4.095 ;
      RECT 20.395 7.125 20.715 7.445 ;
      RECT 20.425 3.070 20.685 4.800 ;
      RECT 20.425 6.420 20.685 8.150 ;
      RECT 21.435 3.275 21.755 3.595 ;
      RECT 21.435 7.625 21.755 7.945 ;
      RECT 21.465 3.070 21.725 4.800 ;
      RECT 21.465 6.420 21.725 8.150 ;
      RECT 22.475 3.775 22.795 4.095 ;
      RECT 22.475 7.125 22.795 7.445 ;
      RECT 22.505 3.070 22.765 4.800 ;
      RECT 22.505 6.420 22.765 8.150 ;
      RECT 23.515 4.275 23.835 4.595 ;
      RECT 23.515 6.625 23.835 6.945 ;
      RECT 23.545 3.070 23.805 4.800 ;
      RECT 23.545 6.420 23.805 8.150 ;
      RECT 24.555 3.775 24.875 4.095 ;
      RECT 24.555 7.125 24.875 7.445 ;
      RECT 24.585 3.070 24.845 4.800 ;
      RECT 24.585 6.420 24.845 8.150 ;
      RECT 25.595 3.275 25.915 3.595 ;
      RECT 25.595 7.625 25.915 7.945 ;
      RECT 25.625 3.070 25.885 4.800 ;
      RECT 25.625 6.420 25.885 8.150 ;
      RECT 26.635 3.775 26.955 4.095 ;
      RECT 26.635 7.125 26.955 7.445 ;
      RECT 26.665 3.070 26.925 4.800 ;
      RECT 26.665 6.420 26.925 8.150 ;
      RECT 27.675 4.275 27.995 4.595 ;
      RECT 27.675 6.625 27.995 6.945 ;
      RECT 27.705 3.070 27.965 4.800 ;
      RECT 27.705 6.420 27.965 8.150 ;
      RECT 28.715 3.775 29.035 4.095 ;
      RECT 28.715 7.125 29.035 7.445 ;
      RECT 28.745 3.070 29.005 4.800 ;
      RECT 28.745 6.420 29.005 8.150 ;
      RECT 29.755 3.275 30.075 3.595 ;
      RECT 29.755 7.625 30.075 7.945 ;
      RECT 29.785 3.070 30.045 4.800 ;
      RECT 29.785 6.420 30.045 8.150 ;
      RECT 30.795 3.775 31.115 4.095 ;
      RECT 30.795 7.125 31.115 7.445 ;
      RECT 30.825 3.070 31.085 4.800 ;
      RECT 30.825 6.420 31.085 8.150 ;
      RECT 31.835 4.275 32.155 4.595 ;
      RECT 31.835 6.625 32.155 6.945 ;
      RECT 31.865 3.070 32.125 4.800 ;
      RECT 31.865 6.420 32.125 8.150 ;
      RECT 32.875 3.775 33.195 4.095 ;
      RECT 32.875 7.125 33.195 7.445 ;
      RECT 32.905 3.070 33.165 4.800 ;
      RECT 32.905 6.420 33.165 8.150 ;
      RECT 33.915 3.275 34.235 3.595 ;
      RECT 33.915 7.625 34.235 7.945 ;
      RECT 33.945 3.070 34.205 4.800 ;
      RECT 33.945 6.420 34.205 8.150 ;
      RECT 34.955 3.775 35.275 4.095 ;
      RECT 34.955 7.125 35.275 7.445 ;
      RECT 34.985 3.070 35.245 4.800 ;
      RECT 34.985 6.420 35.245 8.150 ;
      RECT 35.995 4.275 36.315 4.595 ;
      RECT 35.995 6.625 36.315 6.945 ;
      RECT 36.025 3.070 36.285 4.800 ;
      RECT 36.025 6.420 36.285 8.150 ;
      RECT 37.035 3.775 37.355 4.095 ;
      RECT 37.035 7.125 37.355 7.445 ;
      RECT 37.065 3.070 37.325 4.800 ;
      RECT 37.065 6.420 37.325 8.150 ;
      RECT 38.075 3.275 38.395 3.595 ;
      RECT 38.075 7.625 38.395 7.945 ;
      RECT 38.105 3.070 38.365 4.800 ;
      RECT 38.105 6.420 38.365 8.150 ;
      RECT 39.115 3.775 39.435 4.095 ;
      RECT 39.115 7.125 39.435 7.445 ;
      RECT 39.145 3.070 39.405 4.800 ;
      RECT 39.145 6.420 39.405 8.150 ;
      RECT 40.155 4.275 40.475 4.595 ;
      RECT 40.155 6.625 40.475 6.945 ;
      RECT 40.185 3.070 40.445 4.800 ;
      RECT 40.185 6.420 40.445 8.150 ;
      RECT 40.675 5.130 40.995 5.450 ;
      RECT 41.195 3.775 41.515 4.095 ;
      RECT 41.195 7.125 41.515 7.445 ;
      RECT 41.225 3.070 41.485 4.800 ;
      RECT 41.225 6.420 41.485 8.150 ;
      RECT 41.715 8.480 42.035 8.800 ;
      RECT 42.235 3.275 42.555 3.595 ;
      RECT 42.235 7.625 42.555 7.945 ;
      RECT 42.265 3.070 42.525 4.800 ;
      RECT 42.265 6.420 42.525 8.150 ;
      RECT 43.275 3.275 43.595 3.595 ;
      RECT 43.275 7.625 43.595 7.945 ;
      RECT 43.305 3.070 43.565 4.800 ;
      RECT 43.305 6.420 43.565 8.150 ;
      RECT 43.905 3.775 44.225 4.095 ;
      RECT 43.905 3.775 44.225 7.445 ;
      RECT 43.905 7.125 44.225 7.445 ;
    LAYER met2 ;
      RECT 1.925 2.420 2.245 2.740 ;
      RECT 1.925 2.450 5.635 2.710 ;
      RECT 1.925 5.770 2.245 6.090 ;
      RECT 1.925 5.800 6.675 6.060 ;
      RECT 2.525 3.275 2.845 3.595 ;
      RECT 2.525 3.305 43.595 3.565 ;
      RECT 2.525 6.625 2.845 6.945 ;
      RECT 2.525 6.655 40.475 6.915 ;
      RECT 3.125 3.775 3.445 4.095 ;
      RECT 3.125 3.805 44.225 4.065 ;
      RECT 3.125 7.125 3.445 7.445 ;
      RECT 3.125 7.155 44.225 7.415 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.755 7.655 44.825 7.915 ;
      RECT 4.795 3.275 5.115 3.595 ;
      RECT 4.795 7.625 5.115 7.945 ;
      RECT 5.315 2.420 5.635 2.740 ;
      RECT 5.835 3.775 6.155 4.095 ;
      RECT 5.835 7.125 6.155 7.445 ;
      RECT 6.355 5.770 6.675 6.090 ;
      RECT 6.875 4.275 7.195 4.595 ;
      RECT 6.875 4.305 44.825 4.565 ;
      RECT 6.875 6.625 7.195 6.945 ;
      RECT 7.915 3.775 8.235 4.095 ;
      RECT 7.915 7.125 8.235 7.445 ;
      RECT 8.955 3.275 9.275 3.595 ;
      RECT 8.955 7.625 9.275 7.945 ;
      RECT 9.995 3.775 10.315 4.095 ;
      RECT 9.995 7.125 10.315 7.445 ;
      RECT 11.035 4.275 11.355 4.595 ;
      RECT 11.035 6.625 11.355 6.945 ;
      RECT 12.075 3.775 12.395 4.095 ;
      RECT 12.075 7.125 12.395 7.445 ;
      RECT 13.115 3.275 13.435 3.595 ;
      RECT 13.115 7.625 13.435 7.945 ;
      RECT 14.155 3.775 14.475 4.095 ;
      RECT 14.155 7.125 14.475 7.445 ;
      RECT 15.195 4.275 15.515 4.595 ;
      RECT 15.195 6.625 15.515 6.945 ;
      RECT 16.235 3.775 16.555 4.095 ;
      RECT 16.235 7.125 16.555 7.445 ;
      RECT 17.275 3.275 17.595 3.595 ;
      RECT 17.275 7.625 17.595 7.945 ;
      RECT 18.315 3.775 18.635 4.095 ;
      RECT 18.315 7.125 18.635 7.445 ;
      RECT 19.355 4.275 19.675 4.595 ;
      RECT 19.355 6.625 19.675 6.945 ;
      RECT 20.395 3.775 20.715 4.095 ;
      RECT 20.395 7.125 20.715 7.445 ;
      RECT 21.435 3.275 21.755 3.595 ;
      RECT 21.435 7.625 21.755 7.945 ;
      RECT 22.475 3.775 22.795 4.095 ;
      RECT 22.475 7.125 22.795 7.445 ;
      RECT 23.515 4.275 23.835 4.595 ;
      RECT 23.515 6.625 23.835 6.945 ;
      RECT 24.555 3.775 24.875 4.095 ;
      RECT 24.555 7.125 24.875 7.445 ;
      RECT 25.595 3.275 25.915 3.595 ;
      RECT 25.595 7.625 25.915 7.945 ;
      RECT 26.635 3.775 26.955 4.095 ;
      RECT 26.635 7.125 26.955 7.445 ;
      RECT 27.675 4.275 27.995 4.595 ;
      RECT 27.675 6.625 27.995 6.945 ;
      RECT 28.715 3.775 29.035 4.095 ;
      RECT 28.715 7.125 29.035 7.445 ;
      RECT 29.755 3.275 30.075 3.595 ;
      RECT 29.755 7.625 30.075 7.945 ;
      RECT 30.795 3.775 31.115 4.095 ;
      RECT 30.795 7.125 31.115 7.445 ;
      RECT 31.835 4.275 32.155 4.595 ;
      RECT 31.835 6.625 32.155 6.945 ;
      RECT 32.875 3.775 33.195 4.095 ;
      RECT 32.875 7.125 33.195 7.445 ;
      RECT 33.915 3.275 34.235 3.595 ;
      RECT 33.915 7.625 34.235 7.945 ;
      RECT 34.955 3.775 35.275 4.095 ;
      RECT 34.955 7.125 35.275 7.445 ;
      RECT 35.995 4.275 36.315 4.595 ;
      RECT 35.995 6.625 36.315 6.945 ;
      RECT 37.035 3.775 37.355 4.095 ;
      RECT 37.035 7.125 37.355 7.445 ;
      RECT 38.075 3.275 38.395 3.595 ;
      RECT 38.075 7.625 38.395 7.945 ;
      RECT 39.115 3.775 39.435 4.095 ;
      RECT 39.115 7.125 39.435 7.445 ;
      RECT 40.155 4.275 40.475 4.595 ;
      RECT 40.155 6.625 40.475 6.945 ;
      RECT 40.675 5.130 40.995 5.450 ;
      RECT 40.675 5.160 45.425 5.420 ;
      RECT 41.195 3.775 41.515 4.095 ;
      RECT 41.195 7.125 41.515 7.445 ;
      RECT 41.715 8.480 42.035 8.800 ;
      RECT 41.715 8.510 45.425 8.770 ;
      RECT 42.235 3.275 42.555 3.595 ;
      RECT 42.235 7.625 42.555 7.945 ;
      RECT 43.275 3.275 43.595 3.595 ;
      RECT 43.275 7.625 43.595 7.945 ;
      RECT 43.905 3.775 44.225 4.095 ;
      RECT 43.905 7.125 44.225 7.445 ;
      RECT 44.505 4.275 44.825 4.595 ;
      RECT 44.505 7.625 44.825 7.945 ;
      RECT 45.105 5.130 45.425 5.450 ;
      RECT 45.105 8.480 45.425 8.800 ;
  END
END input_pair

END LIBRARY

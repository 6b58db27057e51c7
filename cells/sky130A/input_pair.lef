VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 33.030 BY 11.220 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.185 4.275 30.505 7.945 ;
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
        RECT 30.785 5.130 31.105 8.800 ;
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
        RECT 1.525 9.695 31.505 10.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 10.685 32.495 11.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 32.905 0.535 ;
      RECT 0.125 0.535 0.535 10.685 ;
      RECT 0.125 10.685 32.905 11.095 ;
      RECT 1.115 1.115 31.915 1.525 ;
      RECT 1.115 1.525 1.525 9.695 ;
      RECT 1.115 9.695 31.915 10.105 ;
      RECT 1.525 5.125 4.500 5.455 ;
      RECT 1.525 5.765 4.500 6.095 ;
      RECT 3.830 2.920 4.000 4.950 ;
      RECT 3.830 6.270 4.000 8.300 ;
      RECT 4.170 5.125 4.500 5.455 ;
      RECT 4.170 5.765 4.500 6.095 ;
      RECT 4.670 2.920 4.840 4.950 ;
      RECT 4.670 6.270 4.840 8.300 ;
      RECT 5.010 2.415 5.340 2.745 ;
      RECT 5.010 2.415 28.020 2.745 ;
      RECT 5.010 8.475 5.340 8.805 ;
      RECT 5.010 8.475 28.020 8.805 ;
      RECT 5.055 2.460 5.295 2.700 ;
      RECT 5.510 2.920 5.680 4.950 ;
      RECT 5.510 6.270 5.680 8.300 ;
      RECT 5.850 5.125 6.180 5.455 ;
      RECT 5.850 5.125 27.180 5.455 ;
      RECT 5.850 5.765 6.180 6.095 ;
      RECT 5.850 5.765 27.180 6.095 ;
      RECT 5.895 5.810 6.135 6.050 ;
      RECT 6.350 2.920 6.520 4.950 ;
      RECT 6.350 6.270 6.520 8.300 ;
      RECT 6.690 5.125 7.020 5.455 ;
      RECT 6.690 5.765 7.020 6.095 ;
      RECT 7.190 2.920 7.360 4.950 ;
      RECT 7.190 6.270 7.360 8.300 ;
      RECT 7.530 2.415 7.860 2.745 ;
      RECT 7.530 8.475 7.860 8.805 ;
      RECT 8.030 2.920 8.200 4.950 ;
      RECT 8.030 6.270 8.200 8.300 ;
      RECT 8.370 2.415 8.700 2.745 ;
      RECT 8.370 8.475 8.700 8.805 ;
      RECT 8.870 2.920 9.040 4.950 ;
      RECT 8.870 6.270 9.040 8.300 ;
      RECT 9.210 5.125 9.540 5.455 ;
      RECT 9.210 5.765 9.540 6.095 ;
      RECT 9.710 2.920 9.880 4.950 ;
      RECT 9.710 6.270 9.880 8.300 ;
      RECT 10.050 5.125 10.380 5.455 ;
      RECT 10.050 5.765 10.380 6.095 ;
      RECT 10.550 2.920 10.720 4.950 ;
      RECT 10.550 6.270 10.720 8.300 ;
      RECT 10.890 2.415 11.220 2.745 ;
      RECT 10.890 8.475 11.220 8.805 ;
      RECT 11.390 2.920 11.560 4.950 ;
      RECT 11.390 6.270 11.560 8.300 ;
      RECT 11.730 2.415 12.060 2.745 ;
      RECT 11.730 8.475 12.060 8.805 ;
      RECT 12.230 2.920 12.400 4.950 ;
      RECT 12.230 6.270 12.400 8.300 ;
      RECT 12.570 5.125 12.900 5.455 ;
      RECT 12.570 5.765 12.900 6.095 ;
      RECT 13.070 2.920 13.240 4.950 ;
      RECT 13.070 6.270 13.240 8.300 ;
      RECT 13.410 5.125 13.740 5.455 ;
      RECT 13.410 5.765 13.740 6.095 ;
      RECT 13.910 2.920 14.080 4.950 ;
      RECT 13.910 6.270 14.080 8.300 ;
      RECT 14.250 2.415 14.580 2.745 ;
      RECT 14.250 8.475 14.580 8.805 ;
      RECT 14.750 2.920 14.920 4.950 ;
      RECT 14.750 6.270 14.920 8.300 ;
      RECT 15.090 2.415 15.420 2.745 ;
      RECT 15.090 8.475 15.420 8.805 ;
      RECT 15.590 2.920 15.760 4.950 ;
      RECT 15.590 6.270 15.760 8.300 ;
      RECT 15.930 5.125 16.260 5.455 ;
      RECT 15.930 5.765 16.260 6.095 ;
      RECT 16.430 2.920 16.600 4.950 ;
      RECT 16.430 6.270 16.600 8.300 ;
      RECT 16.770 5.125 17.100 5.455 ;
      RECT 16.770 5.765 17.100 6.095 ;
      RECT 17.270 2.920 17.440 4.950 ;
      RECT 17.270 6.270 17.440 8.300 ;
      RECT 17.610 2.415 17.940 2.745 ;
      RECT 17.610 8.475 17.940 8.805 ;
      RECT 18.110 2.920 18.280 4.950 ;
      RECT 18.110 6.270 18.280 8.300 ;
      RECT 18.450 2.415 18.780 2.745 ;
      RECT 18.450 8.475 18.780 8.805 ;
      RECT 18.950 2.920 19.120 4.950 ;
      RECT 18.950 6.270 19.120 8.300 ;
      RECT 19.290 5.125 19.620 5.455 ;
      RECT 19.290 5.765 19.620 6.095 ;
      RECT 19.790 2.920 19.960 4.950 ;
      RECT 19.790 6.270 19.960 8.300 ;
      RECT 20.130 5.125 20.460 5.455 ;
      RECT 20.130 5.765 20.460 6.095 ;
      RECT 20.630 2.920 20.800 4.950 ;
      RECT 20.630 6.270 20.800 8.300 ;
      RECT 20.970 2.415 21.300 2.745 ;
      RECT 20.970 8.475 21.300 8.805 ;
      RECT 21.470 2.920 21.640 4.950 ;
      RECT 21.470 6.270 21.640 8.300 ;
      RECT 21.810 2.415 22.140 2.745 ;
      RECT 21.810 8.475 22.140 8.805 ;
      RECT 22.310 2.920 22.480 4.950 ;
      RECT 22.310 6.270 22.480 8.300 ;
      RECT 22.650 5.125 22.980 5.455 ;
      RECT 22.650 5.765 22.980 6.095 ;
      RECT 23.150 2.920 23.320 4.950 ;
      RECT 23.150 6.270 23.320 8.300 ;
      RECT 23.490 5.125 23.820 5.455 ;
      RECT 23.490 5.765 23.820 6.095 ;
      RECT 23.990 2.920 24.160 4.950 ;
      RECT 23.990 6.270 24.160 8.300 ;
      RECT 24.330 2.415 24.660 2.745 ;
      RECT 24.330 8.475 24.660 8.805 ;
      RECT 24.830 2.920 25.000 4.950 ;
      RECT 24.830 6.270 25.000 8.300 ;
      RECT 25.170 2.415 25.500 2.745 ;
      RECT 25.170 8.475 25.500 8.805 ;
      RECT 25.670 2.920 25.840 4.950 ;
      RECT 25.670 6.270 25.840 8.300 ;
      RECT 26.010 5.125 26.340 5.455 ;
      RECT 26.010 5.765 26.340 6.095 ;
      RECT 26.510 2.920 26.680 4.950 ;
      RECT 26.510 6.270 26.680 8.300 ;
      RECT 26.850 5.125 27.180 5.455 ;
      RECT 26.850 5.765 27.180 6.095 ;
      RECT 26.895 5.170 27.135 5.410 ;
      RECT 27.350 2.920 27.520 4.950 ;
      RECT 27.350 6.270 27.520 8.300 ;
      RECT 27.690 2.415 28.020 2.745 ;
      RECT 27.690 8.475 28.020 8.805 ;
      RECT 27.735 8.520 27.975 8.760 ;
      RECT 28.190 2.920 28.360 4.950 ;
      RECT 28.190 6.270 28.360 8.300 ;
      RECT 28.530 5.125 28.860 5.455 ;
      RECT 28.530 5.125 31.505 5.455 ;
      RECT 28.530 5.765 28.860 6.095 ;
      RECT 28.530 5.765 31.505 6.095 ;
      RECT 29.030 2.920 29.200 4.950 ;
      RECT 29.030 6.270 29.200 8.300 ;
      RECT 31.505 1.525 31.915 9.695 ;
      RECT 32.495 0.535 32.905 10.685 ;
    LAYER met1 ;
      RECT 0.535 0.125 32.495 0.535 ;
      RECT 1.525 1.115 31.505 1.525 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.785 3.070 4.045 4.800 ;
      RECT 3.785 6.420 4.045 8.150 ;
      RECT 4.595 3.275 4.915 3.595 ;
      RECT 4.595 7.625 4.915 7.945 ;
      RECT 4.625 3.070 4.885 4.800 ;
      RECT 4.625 6.420 4.885 8.150 ;
      RECT 5.015 2.420 5.335 2.740 ;
      RECT 5.435 3.775 5.755 4.095 ;
      RECT 5.435 7.125 5.755 7.445 ;
      RECT 5.465 3.070 5.725 4.800 ;
      RECT 5.465 6.420 5.725 8.150 ;
      RECT 5.855 5.770 6.175 6.090 ;
      RECT 6.275 4.275 6.595 4.595 ;
      RECT 6.275 6.625 6.595 6.945 ;
      RECT 6.305 3.070 6.565 4.800 ;
      RECT 6.305 6.420 6.565 8.150 ;
      RECT 7.115 3.775 7.435 4.095 ;
      RECT 7.115 7.125 7.435 7.445 ;
      RECT 7.145 3.070 7.405 4.800 ;
      RECT 7.145 6.420 7.405 8.150 ;
      RECT 7.955 3.275 8.275 3.595 ;
      RECT 7.955 7.625 8.275 7.945 ;
      RECT 7.985 3.070 8.245 4.800 ;
      RECT 7.985 6.420 8.245 8.150 ;
      RECT 8.795 3.775 9.115 4.095 ;
      RECT 8.795 7.125 9.115 7.445 ;
      RECT 8.825 3.070 9.085 4.800 ;
      RECT 8.825 6.420 9.085 8.150 ;
      RECT 9.635 4.275 9.955 4.595 ;
      RECT 9.635 6.625 9.955 6.945 ;
      RECT 9.665 3.070 9.925 4.800 ;
      RECT 9.665 6.420 9.925 8.150 ;
      RECT 10.475 3.775 10.795 4.095 ;
      RECT 10.475 7.125 10.795 7.445 ;
      RECT 10.505 3.070 10.765 4.800 ;
      RECT 10.505 6.420 10.765 8.150 ;
      RECT 11.315 3.275 11.635 3.595 ;
      RECT 11.315 7.625 11.635 7.945 ;
      RECT 11.345 3.070 11.605 4.800 ;
      RECT 11.345 6.420 11.605 8.150 ;
      RECT 12.155 3.775 12.475 4.095 ;
      RECT 12.155 7.125 12.475 7.445 ;
      RECT 12.185 3.070 12.445 4.800 ;
      RECT 12.185 6.420 12.445 8.150 ;
      RECT 12.995 4.275 13.315 4.595 ;
      RECT 12.995 6.625 13.315 6.945 ;
      RECT 13.025 3.070 13.285 4.800 ;
      RECT 13.025 6.420 13.285 8.150 ;
      RECT 13.835 3.775 14.155 4.095 ;
      RECT 13.835 7.125 14.155 7.445 ;
      RECT 13.865 3.070 14.125 4.800 ;
      RECT 13.865 6.420 14.125 8.150 ;
      RECT 14.675 3.275 14.995 3.595 ;
      RECT 14.675 7.625 14.995 7.945 ;
      RECT 14.705 3.070 14.965 4.800 ;
      RECT 14.705 6.420 14.965 8.150 ;
      RECT 15.515 3.775 15.835 4.095 ;
      RECT 15.515 7.125 15.835 7.445 ;
      RECT 15.545 3.070 15.805 4.800 ;
      RECT 15.545 6.420 15.805 8.150 ;
      RECT 16.355 4.275 16.675 4.595 ;
      RECT 16.355 6.625 16.675 6.945 ;
      RECT 16.385 3.070 16.645 4.800 ;
      RECT 16.385 6.420 16.645 8.150 ;
      RECT 17.195 3.775 17.515 4.095 ;
      RECT 17.195 7.125 17.515 7.445 ;
      RECT 17.225 3.070 17.485 4.800 ;
      RECT 17.225 6.420 17.485 8.150 ;
      RECT 18.035 3.275 18.355 3.595 ;
      RECT 18.035 7.625 18.355 7.945 ;
      RECT 18.065 3.070 18.325 4.800 ;
      RECT 18.065 6.420 18.325 8.150 ;
      RECT 18.875 3.775 19.195 4.095 ;
      RECT 18.875 7.125 19.195 7.445 ;
      RECT 18.905 3.070 19.165 4.800 ;
      RECT 18.905 6.420 19.165 8.150 ;
      RECT 19.715 4.275 20.035 4.595 ;
      RECT 19.715 6.625 20.035 6.945 ;
      RECT 19.745 3.070 20.005 4.800 ;
      RECT 19.745 6.420 20.005 8.150 ;
      RECT 20.555 3.775 20.875 4.095 ;
      RECT 20.555 7.125 20.875 7.445 ;
      RECT 20.585 3.070 20.845 4.800 ;
      RECT 20.585 6.420 20.845 8.150 ;
      RECT 21.395 3.275 21.715 3.595 ;
      RECT 21.395 7.625 21.715 7.945 ;
      RECT 21.425 3.070 21.685 4.800 ;
      RECT 21.425 6.420 21.685 8.150 ;
      RECT 22.235 3.775 22.555 4.095 ;
      RECT 22.235 7.125 22.555 7.445 ;
      RECT 22.265 3.070 22.525 4.800 ;
      RECT 22.265 6.420 22.525 8.150 ;
      RECT 23.075 4.275 23.395 4.595 ;
      RECT 23.075 6.625 23.395 6.945 ;
      RECT 23.105 3.070 23.365 4.800 ;
      RECT 23.105 6.420 23.365 8.150 ;
      RECT 23.915 3.775 24.235 4.095 ;
      RECT 23.915 7.125 24.235 7.445 ;
      RECT 23.945 3.070 24.205 4.800 ;
      RECT 23.945 6.420 24.205 8.150 ;
      RECT 24.755 3.275 25.075 3.595 ;
      RECT 24.755 7.625 25.075 7.945 ;
      RECT 24.785 3.070 25.045 4.800 ;
      RECT 24.785 6.420 25.045 8.150 ;
      RECT 25.595 3.775 25.915 4.095 ;
      RECT 25.595 7.125 25.915 7.445 ;
      RECT 25.625 3.070 25.885 4.800 ;
      RECT 25.625 6.420 25.885 8.150 ;
      RECT 26.435 4.275 26.755 4.595 ;
      RECT 26.435 6.625 26.755 6.945 ;
      RECT 26.465 3.070 26.725 4.800 ;
      RECT 26.465 6.420 26.725 8.150 ;
      RECT 26.855 5.130 27.175 5.450 ;
      RECT 27.275 3.775 27.595 4.095 ;
      RECT 27.275 7.125 27.595 7.445 ;
      RECT 27.305 3.070 27.565 4.800 ;
      RECT 27.305 6.420 27.565 8.150 ;
      RECT 27.695 8.480 28.015 8.800 ;
      RECT 28.115 3.275 28.435 3.595 ;
      RECT 28.115 7.625 28.435 7.945 ;
      RECT 28.145 3.070 28.405 4.800 ;
      RECT 28.145 6.420 28.405 8.150 ;
      RECT 28.955 3.275 29.275 3.595 ;
      RECT 28.955 7.625 29.275 7.945 ;
      RECT 28.985 3.070 29.245 4.800 ;
      RECT 28.985 6.420 29.245 8.150 ;
      RECT 29.585 3.775 29.905 4.095 ;
      RECT 29.585 3.775 29.905 7.445 ;
      RECT 29.585 7.125 29.905 7.445 ;
    LAYER met2 ;
      RECT 1.925 2.420 2.245 2.740 ;
      RECT 1.925 2.450 5.335 2.710 ;
      RECT 1.925 5.770 2.245 6.090 ;
      RECT 1.925 5.800 6.175 6.060 ;
      RECT 2.525 3.275 2.845 3.595 ;
      RECT 2.525 3.305 29.275 3.565 ;
      RECT 2.525 6.625 2.845 6.945 ;
      RECT 2.525 6.655 26.755 6.915 ;
      RECT 3.125 3.775 3.445 4.095 ;
      RECT 3.125 3.805 29.905 4.065 ;
      RECT 3.125 7.125 3.445 7.445 ;
      RECT 3.125 7.155 29.905 7.415 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.755 7.655 30.505 7.915 ;
      RECT 4.595 3.275 4.915 3.595 ;
      RECT 4.595 7.625 4.915 7.945 ;
      RECT 5.015 2.420 5.335 2.740 ;
      RECT 5.435 3.775 5.755 4.095 ;
      RECT 5.435 7.125 5.755 7.445 ;
      RECT 5.855 5.770 6.175 6.090 ;
      RECT 6.275 4.275 6.595 4.595 ;
      RECT 6.275 4.305 30.505 4.565 ;
      RECT 6.275 6.625 6.595 6.945 ;
      RECT 7.115 3.775 7.435 4.095 ;
      RECT 7.115 7.125 7.435 7.445 ;
      RECT 7.955 3.275 8.275 3.595 ;
      RECT 7.955 7.625 8.275 7.945 ;
      RECT 8.795 3.775 9.115 4.095 ;
      RECT 8.795 7.125 9.115 7.445 ;
      RECT 9.635 4.275 9.955 4.595 ;
      RECT 9.635 6.625 9.955 6.945 ;
      RECT 10.475 3.775 10.795 4.095 ;
      RECT 10.475 7.125 10.795 7.445 ;
      RECT 11.315 3.275 11.635 3.595 ;
      RECT 11.315 7.625 11.635 7.945 ;
      RECT 12.155 3.775 12.475 4.095 ;
      RECT 12.155 7.125 12.475 7.445 ;
      RECT 12.995 4.275 13.315 4.595 ;
      RECT 12.995 6.625 13.315 6.945 ;
      RECT 13.835 3.775 14.155 4.095 ;
      RECT 13.835 7.125 14.155 7.445 ;
      RECT 14.675 3.275 14.995 3.595 ;
      RECT 14.675 7.625 14.995 7.945 ;
      RECT 15.515 3.775 15.835 4.095 ;
      RECT 15.515 7.125 15.835 7.445 ;
      RECT 16.355 4.275 16.675 4.595 ;
      RECT 16.355 6.625 16.675 6.945 ;
      RECT 17.195 3.775 17.515 4.095 ;
      RECT 17.195 7.125 17.515 7.445 ;
      RECT 18.035 3.275 18.355 3.595 ;
      RECT 18.035 7.625 18.355 7.945 ;
      RECT 18.875 3.775 19.195 4.095 ;
      RECT 18.875 7.125 19.195 7.445 ;
      RECT 19.715 4.275 20.035 4.595 ;
      RECT 19.715 6.625 20.035 6.945 ;
      RECT 20.555 3.775 20.875 4.095 ;
      RECT 20.555 7.125 20.875 7.445 ;
      RECT 21.395 3.275 21.715 3.595 ;
      RECT 21.395 7.625 21.715 7.945 ;
      RECT 22.235 3.775 22.555 4.095 ;
      RECT 22.235 7.125 22.555 7.445 ;
      RECT 23.075 4.275 23.395 4.595 ;
      RECT 23.075 6.625 23.395 6.945 ;
      RECT 23.915 3.775 24.235 4.095 ;
      RECT 23.915 7.125 24.235 7.445 ;
      RECT 24.755 3.275 25.075 3.595 ;
      RECT 24.755 7.625 25.075 7.945 ;
      RECT 25.595 3.775 25.915 4.095 ;
      RECT 25.595 7.125 25.915 7.445 ;
      RECT 26.435 4.275 26.755 4.595 ;
      RECT 26.435 6.625 26.755 6.945 ;
      RECT 26.855 5.130 27.175 5.450 ;
      RECT 26.855 5.160 31.105 5.420 ;
      RECT 27.275 3.775 27.595 4.095 ;
      RECT 27.275 7.125 27.595 7.445 ;
      RECT 27.695 8.480 28.015 8.800 ;
      RECT 27.695 8.510 31.105 8.770 ;
      RECT 28.115 3.275 28.435 3.595 ;
      RECT 28.115 7.625 28.435 7.945 ;
      RECT 28.955 3.275 29.275 3.595 ;
      RECT 28.955 7.625 29.275 7.945 ;
      RECT 29.585 3.775 29.905 4.095 ;
      RECT 29.585 7.125 29.905 7.445 ;
      RECT 30.185 4.275 30.505 4.595 ;
      RECT 30.185 7.625 30.505 7.945 ;
      RECT 30.785 5.130 31.105 5.450 ;
      RECT 30.785 8.480 31.105 8.800 ;
  END
END input_pair

END LIBRARY

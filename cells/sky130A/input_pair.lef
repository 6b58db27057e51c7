VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 25.770 BY 11.220 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 22.925 4.275 23.245 7.945 ;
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
        RECT 23.525 5.130 23.845 8.800 ;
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
        RECT 1.525 9.695 24.245 10.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 10.685 25.235 11.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 25.645 0.535 ;
      RECT 0.125 0.535 0.535 10.685 ;
      RECT 0.125 10.685 25.645 11.095 ;
      RECT 1.115 1.115 24.655 1.525 ;
      RECT 1.115 1.525 1.525 9.695 ;
      RECT 1.115 9.695 24.655 10.105 ;
      RECT 1.525 5.125 4.425 5.455 ;
      RECT 1.525 5.765 4.425 6.095 ;
      RECT 3.830 2.920 4.000 4.950 ;
      RECT 3.830 6.270 4.000 8.300 ;
      RECT 4.095 5.125 4.425 5.455 ;
      RECT 4.095 5.765 4.425 6.095 ;
      RECT 4.520 2.920 4.690 4.950 ;
      RECT 4.520 6.270 4.690 8.300 ;
      RECT 4.785 2.415 5.115 2.745 ;
      RECT 4.785 2.415 20.985 2.745 ;
      RECT 4.785 8.475 5.115 8.805 ;
      RECT 4.785 8.475 20.985 8.805 ;
      RECT 4.830 2.460 5.070 2.700 ;
      RECT 5.210 2.920 5.380 4.950 ;
      RECT 5.210 6.270 5.380 8.300 ;
      RECT 5.475 5.125 5.805 5.455 ;
      RECT 5.475 5.125 20.295 5.455 ;
      RECT 5.475 5.765 5.805 6.095 ;
      RECT 5.475 5.765 20.295 6.095 ;
      RECT 5.520 5.810 5.760 6.050 ;
      RECT 5.900 2.920 6.070 4.950 ;
      RECT 5.900 6.270 6.070 8.300 ;
      RECT 6.165 5.125 6.495 5.455 ;
      RECT 6.165 5.765 6.495 6.095 ;
      RECT 6.590 2.920 6.760 4.950 ;
      RECT 6.590 6.270 6.760 8.300 ;
      RECT 6.855 2.415 7.185 2.745 ;
      RECT 6.855 8.475 7.185 8.805 ;
      RECT 7.280 2.920 7.450 4.950 ;
      RECT 7.280 6.270 7.450 8.300 ;
      RECT 7.545 2.415 7.875 2.745 ;
      RECT 7.545 8.475 7.875 8.805 ;
      RECT 7.970 2.920 8.140 4.950 ;
      RECT 7.970 6.270 8.140 8.300 ;
      RECT 8.235 5.125 8.565 5.455 ;
      RECT 8.235 5.765 8.565 6.095 ;
      RECT 8.660 2.920 8.830 4.950 ;
      RECT 8.660 6.270 8.830 8.300 ;
      RECT 8.925 5.125 9.255 5.455 ;
      RECT 8.925 5.765 9.255 6.095 ;
      RECT 9.350 2.920 9.520 4.950 ;
      RECT 9.350 6.270 9.520 8.300 ;
      RECT 9.615 2.415 9.945 2.745 ;
      RECT 9.615 8.475 9.945 8.805 ;
      RECT 10.040 2.920 10.210 4.950 ;
      RECT 10.040 6.270 10.210 8.300 ;
      RECT 10.305 2.415 10.635 2.745 ;
      RECT 10.305 8.475 10.635 8.805 ;
      RECT 10.730 2.920 10.900 4.950 ;
      RECT 10.730 6.270 10.900 8.300 ;
      RECT 10.995 5.125 11.325 5.455 ;
      RECT 10.995 5.765 11.325 6.095 ;
      RECT 11.420 2.920 11.590 4.950 ;
      RECT 11.420 6.270 11.590 8.300 ;
      RECT 11.685 5.125 12.015 5.455 ;
      RECT 11.685 5.765 12.015 6.095 ;
      RECT 12.110 2.920 12.280 4.950 ;
      RECT 12.110 6.270 12.280 8.300 ;
      RECT 12.375 2.415 12.705 2.745 ;
      RECT 12.375 8.475 12.705 8.805 ;
      RECT 12.800 2.920 12.970 4.950 ;
      RECT 12.800 6.270 12.970 8.300 ;
      RECT 13.065 2.415 13.395 2.745 ;
      RECT 13.065 8.475 13.395 8.805 ;
      RECT 13.490 2.920 13.660 4.950 ;
      RECT 13.490 6.270 13.660 8.300 ;
      RECT 13.755 5.125 14.085 5.455 ;
      RECT 13.755 5.765 14.085 6.095 ;
      RECT 14.180 2.920 14.350 4.950 ;
      RECT 14.180 6.270 14.350 8.300 ;
      RECT 14.445 5.125 14.775 5.455 ;
      RECT 14.445 5.765 14.775 6.095 ;
      RECT 14.870 2.920 15.040 4.950 ;
      RECT 14.870 6.270 15.040 8.300 ;
      RECT 15.135 2.415 15.465 2.745 ;
      RECT 15.135 8.475 15.465 8.805 ;
      RECT 15.560 2.920 15.730 4.950 ;
      RECT 15.560 6.270 15.730 8.300 ;
      RECT 15.825 2.415 16.155 2.745 ;
      RECT 15.825 8.475 16.155 8.805 ;
      RECT 16.250 2.920 16.420 4.950 ;
      RECT 16.250 6.270 16.420 8.300 ;
      RECT 16.515 5.125 16.845 5.455 ;
      RECT 16.515 5.765 16.845 6.095 ;
      RECT 16.940 2.920 17.110 4.950 ;
      RECT 16.940 6.270 17.110 8.300 ;
      RECT 17.205 5.125 17.535 5.455 ;
      RECT 17.205 5.765 17.535 6.095 ;
      RECT 17.630 2.920 17.800 4.950 ;
      RECT 17.630 6.270 17.800 8.300 ;
      RECT 17.895 2.415 18.225 2.745 ;
      RECT 17.895 8.475 18.225 8.805 ;
      RECT 18.320 2.920 18.490 4.950 ;
      RECT 18.320 6.270 18.490 8.300 ;
      RECT 18.585 2.415 18.915 2.745 ;
      RECT 18.585 8.475 18.915 8.805 ;
      RECT 19.010 2.920 19.180 4.950 ;
      RECT 19.010 6.270 19.180 8.300 ;
      RECT 19.275 5.125 19.605 5.455 ;
      RECT 19.275 5.765 19.605 6.095 ;
      RECT 19.700 2.920 19.870 4.950 ;
      RECT 19.700 6.270 19.870 8.300 ;
      RECT 19.965 5.125 20.295 5.455 ;
      RECT 19.965 5.765 20.295 6.095 ;
      RECT 20.010 5.170 20.250 5.410 ;
      RECT 20.390 2.920 20.560 4.950 ;
      RECT 20.390 6.270 20.560 8.300 ;
      RECT 20.655 2.415 20.985 2.745 ;
      RECT 20.655 8.475 20.985 8.805 ;
      RECT 20.700 8.520 20.940 8.760 ;
      RECT 21.080 2.920 21.250 4.950 ;
      RECT 21.080 6.270 21.250 8.300 ;
      RECT 21.345 5.125 21.675 5.455 ;
      RECT 21.345 5.125 24.245 5.455 ;
      RECT 21.345 5.765 21.675 6.095 ;
      RECT 21.345 5.765 24.245 6.095 ;
      RECT 21.770 2.920 21.940 4.950 ;
      RECT 21.770 6.270 21.940 8.300 ;
      RECT 24.245 1.525 24.655 9.695 ;
      RECT 25.235 0.535 25.645 10.685 ;
    LAYER met1 ;
      RECT 0.535 0.125 25.235 0.535 ;
      RECT 1.525 1.115 24.245 1.525 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.785 3.070 4.045 4.800 ;
      RECT 3.785 6.420 4.045 8.150 ;
      RECT 4.445 3.275 4.765 3.595 ;
      RECT 4.445 7.625 4.765 7.945 ;
      RECT 4.475 3.070 4.735 4.800 ;
      RECT 4.475 6.420 4.735 8.150 ;
      RECT 4.790 2.420 5.110 2.740 ;
      RECT 5.135 3.775 5.455 4.095 ;
      RECT 5.135 7.125 5.455 7.445 ;
      RECT 5.165 3.070 5.425 4.800 ;
      RECT 5.165 6.420 5.425 8.150 ;
      RECT 5.480 5.770 5.800 6.090 ;
      RECT 5.825 4.275 6.145 4.595 ;
      RECT 5.825 6.625 6.145 6.945 ;
      RECT 5.855 3.070 6.115 4.800 ;
      RECT 5.855 6.420 6.115 8.150 ;
      RECT 6.515 3.775 6.835 4.095 ;
      RECT 6.515 7.125 6.835 7.445 ;
      RECT 6.545 3.070 6.805 4.800 ;
      RECT 6.545 6.420 6.805 8.150 ;
      RECT 7.205 3.275 7.525 3.595 ;
      RECT 7.205 7.625 7.525 7.945 ;
      RECT 7.235 3.070 7.495 4.800 ;
      RECT 7.235 6.420 7.495 8.150 ;
      RECT 7.895 3.775 8.215 4.095 ;
      RECT 7.895 7.125 8.215 7.445 ;
      RECT 7.925 3.070 8.185 4.800 ;
      RECT 7.925 6.420 8.185 8.150 ;
      RECT 8.585 4.275 8.905 4.595 ;
      RECT 8.585 6.625 8.905 6.945 ;
      RECT 8.615 3.070 8.875 4.800 ;
      RECT 8.615 6.420 8.875 8.150 ;
      RECT 9.275 3.775 9.595 4.095 ;
      RECT 9.275 7.125 9.595 7.445 ;
      RECT 9.305 3.070 9.565 4.800 ;
      RECT 9.305 6.420 9.565 8.150 ;
      RECT 9.965 3.275 10.285 3.595 ;
      RECT 9.965 7.625 10.285 7.945 ;
      RECT 9.995 3.070 10.255 4.800 ;
      RECT 9.995 6.420 10.255 8.150 ;
      RECT 10.655 3.775 10.975 4.095 ;
      RECT 10.655 7.125 10.975 7.445 ;
      RECT 10.685 3.070 10.945 4.800 ;
      RECT 10.685 6.420 10.945 8.150 ;
      RECT 11.345 4.275 11.665 4.595 ;
      RECT 11.345 6.625 11.665 6.945 ;
      RECT 11.375 3.070 11.635 4.800 ;
      RECT 11.375 6.420 11.635 8.150 ;
      RECT 12.035 3.775 12.355 4.095 ;
      RECT 12.035 7.125 12.355 7.445 ;
      RECT 12.065 3.070 12.325 4.800 ;
      RECT 12.065 6.420 12.325 8.150 ;
      RECT 12.725 3.275 13.045 3.595 ;
      RECT 12.725 7.625 13.045 7.945 ;
      RECT 12.755 3.070 13.015 4.800 ;
      RECT 12.755 6.420 13.015 8.150 ;
      RECT 13.415 3.775 13.735 4.095 ;
      RECT 13.415 7.125 13.735 7.445 ;
      RECT 13.445 3.070 13.705 4.800 ;
      RECT 13.445 6.420 13.705 8.150 ;
      RECT 14.105 4.275 14.425 4.595 ;
      RECT 14.105 6.625 14.425 6.945 ;
      RECT 14.135 3.070 14.395 4.800 ;
      RECT 14.135 6.420 14.395 8.150 ;
      RECT 14.795 3.775 15.115 4.095 ;
      RECT 14.795 7.125 15.115 7.445 ;
      RECT 14.825 3.070 15.085 4.800 ;
      RECT 14.825 6.420 15.085 8.150 ;
      RECT 15.485 3.275 15.805 3.595 ;
      RECT 15.485 7.625 15.805 7.945 ;
      RECT 15.515 3.070 15.775 4.800 ;
      RECT 15.515 6.420 15.775 8.150 ;
      RECT 16.175 3.775 16.495 4.095 ;
      RECT 16.175 7.125 16.495 7.445 ;
      RECT 16.205 3.070 16.465 4.800 ;
      RECT 16.205 6.420 16.465 8.150 ;
      RECT 16.865 4.275 17.185 4.595 ;
      RECT 16.865 6.625 17.185 6.945 ;
      RECT 16.895 3.070 17.155 4.800 ;
      RECT 16.895 6.420 17.155 8.150 ;
      RECT 17.555 3.775 17.875 4.095 ;
      RECT 17.555 7.125 17.875 7.445 ;
      RECT 17.585 3.070 17.845 4.800 ;
      RECT 17.585 6.420 17.845 8.150 ;
      RECT 18.245 3.275 18.565 3.595 ;
      RECT 18.245 7.625 18.565 7.945 ;
      RECT 18.275 3.070 18.535 4.800 ;
      RECT 18.275 6.420 18.535 8.150 ;
      RECT 18.935 3.775 19.255 4.095 ;
      RECT 18.935 7.125 19.255 7.445 ;
      RECT 18.965 3.070 19.225 4.800 ;
      RECT 18.965 6.420 19.225 8.150 ;
      RECT 19.625 4.275 19.945 4.595 ;
      RECT 19.625 6.625 19.945 6.945 ;
      RECT 19.655 3.070 19.915 4.800 ;
      RECT 19.655 6.420 19.915 8.150 ;
      RECT 19.970 5.130 20.290 5.450 ;
      RECT 20.315 3.775 20.635 4.095 ;
      RECT 20.315 7.125 20.635 7.445 ;
      RECT 20.345 3.070 20.605 4.800 ;
      RECT 20.345 6.420 20.605 8.150 ;
      RECT 20.660 8.480 20.980 8.800 ;
      RECT 21.005 3.275 21.325 3.595 ;
      RECT 21.005 7.625 21.325 7.945 ;
      RECT 21.035 3.070 21.295 4.800 ;
      RECT 21.035 6.420 21.295 8.150 ;
      RECT 21.695 3.275 22.015 3.595 ;
      RECT 21.695 7.625 22.015 7.945 ;
      RECT 21.725 3.070 21.985 4.800 ;
      RECT 21.725 6.420 21.985 8.150 ;
      RECT 22.325 3.775 22.645 4.095 ;
      RECT 22.325 3.775 22.645 7.445 ;
      RECT 22.325 7.125 22.645 7.445 ;
    LAYER met2 ;
      RECT 1.925 2.420 2.245 2.740 ;
      RECT 1.925 2.450 5.110 2.710 ;
      RECT 1.925 5.770 2.245 6.090 ;
      RECT 1.925 5.800 5.800 6.060 ;
      RECT 2.525 3.275 2.845 3.595 ;
      RECT 2.525 3.305 22.015 3.565 ;
      RECT 2.525 6.625 2.845 6.945 ;
      RECT 2.525 6.655 19.945 6.915 ;
      RECT 3.125 3.775 3.445 4.095 ;
      RECT 3.125 3.805 22.645 4.065 ;
      RECT 3.125 7.125 3.445 7.445 ;
      RECT 3.125 7.155 22.645 7.415 ;
      RECT 3.755 3.275 4.075 3.595 ;
      RECT 3.755 7.625 4.075 7.945 ;
      RECT 3.755 7.655 23.245 7.915 ;
      RECT 4.445 3.275 4.765 3.595 ;
      RECT 4.445 7.625 4.765 7.945 ;
      RECT 4.790 2.420 5.110 2.740 ;
      RECT 5.135 3.775 5.455 4.095 ;
      RECT 5.135 7.125 5.455 7.445 ;
      RECT 5.480 5.770 5.800 6.090 ;
      RECT 5.825 4.275 6.145 4.595 ;
      RECT 5.825 4.305 23.245 4.565 ;
      RECT 5.825 6.625 6.145 6.945 ;
      RECT 6.515 3.775 6.835 4.095 ;
      RECT 6.515 7.125 6.835 7.445 ;
      RECT 7.205 3.275 7.525 3.595 ;
      RECT 7.205 7.625 7.525 7.945 ;
      RECT 7.895 3.775 8.215 4.095 ;
      RECT 7.895 7.125 8.215 7.445 ;
      RECT 8.585 4.275 8.905 4.595 ;
      RECT 8.585 6.625 8.905 6.945 ;
      RECT 9.275 3.775 9.595 4.095 ;
      RECT 9.275 7.125 9.595 7.445 ;
      RECT 9.965 3.275 10.285 3.595 ;
      RECT 9.965 7.625 10.285 7.945 ;
      RECT 10.655 3.775 10.975 4.095 ;
      RECT 10.655 7.125 10.975 7.445 ;
      RECT 11.345 4.275 11.665 4.595 ;
      RECT 11.345 6.625 11.665 6.945 ;
      RECT 12.035 3.775 12.355 4.095 ;
      RECT 12.035 7.125 12.355 7.445 ;
      RECT 12.725 3.275 13.045 3.595 ;
      RECT 12.725 7.625 13.045 7.945 ;
      RECT 13.415 3.775 13.735 4.095 ;
      RECT 13.415 7.125 13.735 7.445 ;
      RECT 14.105 4.275 14.425 4.595 ;
      RECT 14.105 6.625 14.425 6.945 ;
      RECT 14.795 3.775 15.115 4.095 ;
      RECT 14.795 7.125 15.115 7.445 ;
      RECT 15.485 3.275 15.805 3.595 ;
      RECT 15.485 7.625 15.805 7.945 ;
      RECT 16.175 3.775 16.495 4.095 ;
      RECT 16.175 7.125 16.495 7.445 ;
      RECT 16.865 4.275 17.185 4.595 ;
      RECT 16.865 6.625 17.185 6.945 ;
      RECT 17.555 3.775 17.875 4.095 ;
      RECT 17.555 7.125 17.875 7.445 ;
      RECT 18.245 3.275 18.565 3.595 ;
      RECT 18.245 7.625 18.565 7.945 ;
      RECT 18.935 3.775 19.255 4.095 ;
      RECT 18.935 7.125 19.255 7.445 ;
      RECT 19.625 4.275 19.945 4.595 ;
      RECT 19.625 6.625 19.945 6.945 ;
      RECT 19.970 5.130 20.290 5.450 ;
      RECT 19.970 5.160 23.845 5.420 ;
      RECT 20.315 3.775 20.635 4.095 ;
      RECT 20.315 7.125 20.635 7.445 ;
      RECT 20.660 8.480 20.980 8.800 ;
      RECT 20.660 8.510 23.845 8.770 ;
      RECT 21.005 3.275 21.325 3.595 ;
      RECT 21.005 7.625 21.325 7.945 ;
      RECT 21.695 3.275 22.015 3.595 ;
      RECT 21.695 7.625 22.015 7.945 ;
      RECT 22.325 3.775 22.645 4.095 ;
      RECT 22.325 7.125 22.645 7.445 ;
      RECT 22.925 4.275 23.245 4.595 ;
      RECT 22.925 7.625 23.245 7.945 ;
      RECT 23.525 5.130 23.845 5.450 ;
      RECT 23.525 8.480 23.845 8.800 ;
  END
END input_pair

END LIBRARY

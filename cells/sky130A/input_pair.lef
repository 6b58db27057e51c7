VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 17.490 BY 15.220 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.645 5.775 14.965 11.445 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.525 3.775 2.845 9.445 ;
    END
  END drain_p
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.245 7.130 15.565 12.800 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.925 2.420 2.245 8.090 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.125 4.775 3.445 10.445 ;
    END
  END tail
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.525 13.695 15.965 14.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 14.685 16.955 15.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.365 0.535 ;
      RECT 0.125 0.535 0.535 14.685 ;
      RECT 0.125 14.685 17.365 15.095 ;
      RECT 1.115 1.115 16.375 1.525 ;
      RECT 1.115 1.525 1.525 13.695 ;
      RECT 1.115 13.695 16.375 14.105 ;
      RECT 1.525 7.125 4.425 7.455 ;
      RECT 1.525 7.765 4.425 8.095 ;
      RECT 3.830 3.070 4.000 6.800 ;
      RECT 3.830 8.420 4.000 12.150 ;
      RECT 4.095 7.125 4.425 7.455 ;
      RECT 4.095 7.765 4.425 8.095 ;
      RECT 4.520 3.070 4.690 6.800 ;
      RECT 4.520 8.420 4.690 12.150 ;
      RECT 4.785 2.415 5.115 2.745 ;
      RECT 4.785 2.415 12.705 2.745 ;
      RECT 4.785 12.475 5.115 12.805 ;
      RECT 4.785 12.475 12.705 12.805 ;
      RECT 4.830 2.460 5.070 2.700 ;
      RECT 5.210 3.070 5.380 6.800 ;
      RECT 5.210 8.420 5.380 12.150 ;
      RECT 5.475 7.125 5.805 7.455 ;
      RECT 5.475 7.125 12.015 7.455 ;
      RECT 5.475 7.765 5.805 8.095 ;
      RECT 5.475 7.765 12.015 8.095 ;
      RECT 5.520 7.810 5.760 8.050 ;
      RECT 5.900 3.070 6.070 6.800 ;
      RECT 5.900 8.420 6.070 12.150 ;
      RECT 6.165 7.125 6.495 7.455 ;
      RECT 6.165 7.765 6.495 8.095 ;
      RECT 6.590 3.070 6.760 6.800 ;
      RECT 6.590 8.420 6.760 12.150 ;
      RECT 6.855 2.415 7.185 2.745 ;
      RECT 6.855 12.475 7.185 12.805 ;
      RECT 7.280 3.070 7.450 6.800 ;
      RECT 7.280 8.420 7.450 12.150 ;
      RECT 7.545 2.415 7.875 2.745 ;
      RECT 7.545 12.475 7.875 12.805 ;
      RECT 7.970 3.070 8.140 6.800 ;
      RECT 7.970 8.420 8.140 12.150 ;
      RECT 8.235 7.125 8.565 7.455 ;
      RECT 8.235 7.765 8.565 8.095 ;
      RECT 8.660 3.070 8.830 6.800 ;
      RECT 8.660 8.420 8.830 12.150 ;
      RECT 8.925 7.125 9.255 7.455 ;
      RECT 8.925 7.765 9.255 8.095 ;
      RECT 9.350 3.070 9.520 6.800 ;
      RECT 9.350 8.420 9.520 12.150 ;
      RECT 9.615 2.415 9.945 2.745 ;
      RECT 9.615 12.475 9.945 12.805 ;
      RECT 10.040 3.070 10.210 6.800 ;
      RECT 10.040 8.420 10.210 12.150 ;
      RECT 10.305 2.415 10.635 2.745 ;
      RECT 10.305 12.475 10.635 12.805 ;
      RECT 10.730 3.070 10.900 6.800 ;
      RECT 10.730 8.420 10.900 12.150 ;
      RECT 10.995 7.125 11.325 7.455 ;
      RECT 10.995 7.765 11.325 8.095 ;
      RECT 11.420 3.070 11.590 6.800 ;
      RECT 11.420 8.420 11.590 12.150 ;
      RECT 11.685 7.125 12.015 7.455 ;
      RECT 11.685 7.765 12.015 8.095 ;
      RECT 11.730 7.170 11.970 7.410 ;
      RECT 12.110 3.070 12.280 6.800 ;
      RECT 12.110 8.420 12.280 12.150 ;
      RECT 12.375 2.415 12.705 2.745 ;
      RECT 12.375 12.475 12.705 12.805 ;
      RECT 12.420 12.520 12.660 12.760 ;
      RECT 12.800 3.070 12.970 6.800 ;
      RECT 12.800 8.420 12.970 12.150 ;
      RECT 13.065 7.125 13.395 7.455 ;
      RECT 13.065 7.125 15.965 7.455 ;
      RECT 13.065 7.765 13.395 8.095 ;
      RECT 13.065 7.765 15.965 8.095 ;
      RECT 13.490 3.070 13.660 6.800 ;
      RECT 13.490 8.420 13.660 12.150 ;
      RECT 15.965 1.525 16.375 13.695 ;
      RECT 16.955 0.535 17.365 14.685 ;
    LAYER met1 ;
      RECT 0.535 0.125 16.955 0.535 ;
      RECT 1.525 1.115 15.965 1.525 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.125 4.075 11.445 ;
      RECT 3.785 3.170 4.045 6.700 ;
      RECT 3.785 8.520 4.045 12.050 ;
      RECT 4.445 3.775 4.765 4.095 ;
      RECT 4.445 11.125 4.765 11.445 ;
      RECT 4.475 3.170 4.735 6.700 ;
      RECT 4.475 8.520 4.735 12.050 ;
      RECT 4.790 2.420 5.110 2.740 ;
      RECT 5.135 4.775 5.455 5.095 ;
      RECT 5.135 10.125 5.455 10.445 ;
      RECT 5.165 3.170 5.425 6.700 ;
      RECT 5.165 8.520 5.425 12.050 ;
      RECT 5.480 7.770 5.800 8.090 ;
      RECT 5.825 5.775 6.145 6.095 ;
      RECT 5.825 9.125 6.145 9.445 ;
      RECT 5.855 3.170 6.115 6.700 ;
      RECT 5.855 8.520 6.115 12.050 ;
      RECT 6.515 4.775 6.835 5.095 ;
      RECT 6.515 10.125 6.835 10.445 ;
      RECT 6.545 3.170 6.805 6.700 ;
      RECT 6.545 8.520 6.805 12.050 ;
      RECT 7.205 3.775 7.525 4.095 ;
      RECT 7.205 11.125 7.525 11.445 ;
      RECT 7.235 3.170 7.495 6.700 ;
      RECT 7.235 8.520 7.495 12.050 ;
      RECT 7.895 4.775 8.215 5.095 ;
      RECT 7.895 10.125 8.215 10.445 ;
      RECT 7.925 3.170 8.185 6.700 ;
      RECT 7.925 8.520 8.185 12.050 ;
      RECT 8.585 5.775 8.905 6.095 ;
      RECT 8.585 9.125 8.905 9.445 ;
      RECT 8.615 3.170 8.875 6.700 ;
      RECT 8.615 8.520 8.875 12.050 ;
      RECT 9.275 4.775 9.595 5.095 ;
      RECT 9.275 10.125 9.595 10.445 ;
      RECT 9.305 3.170 9.565 6.700 ;
      RECT 9.305 8.520 9.565 12.050 ;
      RECT 9.965 3.775 10.285 4.095 ;
      RECT 9.965 11.125 10.285 11.445 ;
      RECT 9.995 3.170 10.255 6.700 ;
      RECT 9.995 8.520 10.255 12.050 ;
      RECT 10.655 4.775 10.975 5.095 ;
      RECT 10.655 10.125 10.975 10.445 ;
      RECT 10.685 3.170 10.945 6.700 ;
      RECT 10.685 8.520 10.945 12.050 ;
      RECT 11.345 5.775 11.665 6.095 ;
      RECT 11.345 9.125 11.665 9.445 ;
      RECT 11.375 3.170 11.635 6.700 ;
      RECT 11.375 8.520 11.635 12.050 ;
      RECT 11.690 7.130 12.010 7.450 ;
      RECT 12.035 4.775 12.355 5.095 ;
      RECT 12.035 10.125 12.355 10.445 ;
      RECT 12.065 3.170 12.325 6.700 ;
      RECT 12.065 8.520 12.325 12.050 ;
      RECT 12.380 12.480 12.700 12.800 ;
      RECT 12.725 3.775 13.045 4.095 ;
      RECT 12.725 11.125 13.045 11.445 ;
      RECT 12.755 3.170 13.015 6.700 ;
      RECT 12.755 8.520 13.015 12.050 ;
      RECT 13.415 3.775 13.735 4.095 ;
      RECT 13.415 11.125 13.735 11.445 ;
      RECT 13.445 3.170 13.705 6.700 ;
      RECT 13.445 8.520 13.705 12.050 ;
      RECT 14.045 4.775 14.365 5.095 ;
      RECT 14.045 4.775 14.365 10.445 ;
      RECT 14.045 10.125 14.365 10.445 ;
    LAYER met2 ;
      RECT 1.925 2.420 2.245 2.740 ;
      RECT 1.925 2.450 5.110 2.710 ;
      RECT 1.925 7.770 2.245 8.090 ;
      RECT 1.925 7.800 5.800 8.060 ;
      RECT 2.525 3.775 2.845 4.095 ;
      RECT 2.525 3.805 13.735 4.065 ;
      RECT 2.525 9.125 2.845 9.445 ;
      RECT 2.525 9.155 11.665 9.415 ;
      RECT 3.125 4.775 3.445 5.095 ;
      RECT 3.125 4.805 14.365 5.065 ;
      RECT 3.125 10.125 3.445 10.445 ;
      RECT 3.125 10.155 14.365 10.415 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.125 4.075 11.445 ;
      RECT 3.755 11.155 14.965 11.415 ;
      RECT 4.445 3.775 4.765 4.095 ;
      RECT 4.445 11.125 4.765 11.445 ;
      RECT 4.790 2.420 5.110 2.740 ;
      RECT 5.135 4.775 5.455 5.095 ;
      RECT 5.135 10.125 5.455 10.445 ;
      RECT 5.480 7.770 5.800 8.090 ;
      RECT 5.825 5.775 6.145 6.095 ;
      RECT 5.825 5.805 14.965 6.065 ;
      RECT 5.825 9.125 6.145 9.445 ;
      RECT 6.515 4.775 6.835 5.095 ;
      RECT 6.515 10.125 6.835 10.445 ;
      RECT 7.205 3.775 7.525 4.095 ;
      RECT 7.205 11.125 7.525 11.445 ;
      RECT 7.895 4.775 8.215 5.095 ;
      RECT 7.895 10.125 8.215 10.445 ;
      RECT 8.585 5.775 8.905 6.095 ;
      RECT 8.585 9.125 8.905 9.445 ;
      RECT 9.275 4.775 9.595 5.095 ;
      RECT 9.275 10.125 9.595 10.445 ;
      RECT 9.965 3.775 10.285 4.095 ;
      RECT 9.965 11.125 10.285 11.445 ;
      RECT 10.655 4.775 10.975 5.095 ;
      RECT 10.655 10.125 10.975 10.445 ;
      RECT 11.345 5.775 11.665 6.095 ;
      RECT 11.345 9.125 11.665 9.445 ;
      RECT 11.690 7.130 12.010 7.450 ;
      RECT 11.690 7.160 15.565 7.420 ;
      RECT 12.035 4.775 12.355 5.095 ;
      RECT 12.035 10.125 12.355 10.445 ;
      RECT 12.380 12.480 12.700 12.800 ;
      RECT 12.380 12.510 15.565 12.770 ;
      RECT 12.725 3.775 13.045 4.095 ;
      RECT 12.725 11.125 13.045 11.445 ;
      RECT 13.415 3.775 13.735 4.095 ;
      RECT 13.415 11.125 13.735 11.445 ;
      RECT 14.045 4.775 14.365 5.095 ;
      RECT 14.045 10.125 14.365 10.445 ;
      RECT 14.645 5.775 14.965 6.095 ;
      RECT 14.645 11.125 14.965 11.445 ;
      RECT 15.245 7.130 15.565 7.450 ;
      RECT 15.245 12.480 15.565 12.800 ;
  END
END input_pair

END LIBRARY

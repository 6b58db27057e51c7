VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 15.870 BY 15.220 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.025 5.775 13.345 11.445 ;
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
        RECT 13.625 7.130 13.945 12.800 ;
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
        RECT 1.525 13.695 14.345 14.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 14.685 15.335 15.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.745 0.535 ;
      RECT 0.125 0.535 0.535 14.685 ;
      RECT 0.125 14.685 15.745 15.095 ;
      RECT 1.115 1.115 14.755 1.525 ;
      RECT 1.115 1.525 1.525 13.695 ;
      RECT 1.115 13.695 14.755 14.105 ;
      RECT 1.525 7.125 4.920 7.455 ;
      RECT 1.525 7.765 4.920 8.095 ;
      RECT 3.830 3.070 4.000 6.800 ;
      RECT 3.830 8.420 4.000 12.150 ;
      RECT 4.250 7.125 4.920 7.455 ;
      RECT 4.250 7.765 4.920 8.095 ;
      RECT 5.170 3.070 5.340 6.800 ;
      RECT 5.170 8.420 5.340 12.150 ;
      RECT 5.590 2.415 6.260 2.745 ;
      RECT 5.590 2.415 10.280 2.745 ;
      RECT 5.590 12.475 6.260 12.805 ;
      RECT 5.590 12.475 10.280 12.805 ;
      RECT 5.805 2.460 6.045 2.700 ;
      RECT 6.510 3.070 6.680 6.800 ;
      RECT 6.510 8.420 6.680 12.150 ;
      RECT 6.930 7.125 7.600 7.455 ;
      RECT 6.930 7.125 8.940 7.455 ;
      RECT 6.930 7.765 7.600 8.095 ;
      RECT 6.930 7.765 8.940 8.095 ;
      RECT 7.145 7.810 7.385 8.050 ;
      RECT 7.850 3.070 8.020 6.800 ;
      RECT 7.850 8.420 8.020 12.150 ;
      RECT 8.270 7.125 8.940 7.455 ;
      RECT 8.270 7.765 8.940 8.095 ;
      RECT 8.485 7.170 8.725 7.410 ;
      RECT 9.190 3.070 9.360 6.800 ;
      RECT 9.190 8.420 9.360 12.150 ;
      RECT 9.610 2.415 10.280 2.745 ;
      RECT 9.610 12.475 10.280 12.805 ;
      RECT 9.825 12.520 10.065 12.760 ;
      RECT 10.530 3.070 10.700 6.800 ;
      RECT 10.530 8.420 10.700 12.150 ;
      RECT 10.950 7.125 11.620 7.455 ;
      RECT 10.950 7.125 14.345 7.455 ;
      RECT 10.950 7.765 11.620 8.095 ;
      RECT 10.950 7.765 14.345 8.095 ;
      RECT 11.870 3.070 12.040 6.800 ;
      RECT 11.870 8.420 12.040 12.150 ;
      RECT 14.345 1.525 14.755 13.695 ;
      RECT 15.335 0.535 15.745 14.685 ;
    LAYER met1 ;
      RECT 0.535 0.125 15.335 0.535 ;
      RECT 1.525 1.115 14.345 1.525 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.125 4.075 11.445 ;
      RECT 3.785 3.170 4.045 6.700 ;
      RECT 3.785 8.520 4.045 12.050 ;
      RECT 5.095 3.775 5.415 4.095 ;
      RECT 5.095 11.125 5.415 11.445 ;
      RECT 5.125 3.170 5.385 6.700 ;
      RECT 5.125 8.520 5.385 12.050 ;
      RECT 5.765 2.420 6.085 2.740 ;
      RECT 6.435 4.775 6.755 5.095 ;
      RECT 6.435 10.125 6.755 10.445 ;
      RECT 6.465 3.170 6.725 6.700 ;
      RECT 6.465 8.520 6.725 12.050 ;
      RECT 7.105 7.770 7.425 8.090 ;
      RECT 7.775 5.775 8.095 6.095 ;
      RECT 7.775 9.125 8.095 9.445 ;
      RECT 7.805 3.170 8.065 6.700 ;
      RECT 7.805 8.520 8.065 12.050 ;
      RECT 8.445 7.130 8.765 7.450 ;
      RECT 9.115 4.775 9.435 5.095 ;
      RECT 9.115 10.125 9.435 10.445 ;
      RECT 9.145 3.170 9.405 6.700 ;
      RECT 9.145 8.520 9.405 12.050 ;
      RECT 9.785 12.480 10.105 12.800 ;
      RECT 10.455 3.775 10.775 4.095 ;
      RECT 10.455 11.125 10.775 11.445 ;
      RECT 10.485 3.170 10.745 6.700 ;
      RECT 10.485 8.520 10.745 12.050 ;
      RECT 11.795 3.775 12.115 4.095 ;
      RECT 11.795 11.125 12.115 11.445 ;
      RECT 11.825 3.170 12.085 6.700 ;
      RECT 11.825 8.520 12.085 12.050 ;
      RECT 12.425 4.775 12.745 5.095 ;
      RECT 12.425 4.775 12.745 10.445 ;
      RECT 12.425 10.125 12.745 10.445 ;
    LAYER met2 ;
      RECT 1.925 2.420 2.245 2.740 ;
      RECT 1.925 2.450 6.085 2.710 ;
      RECT 1.925 7.770 2.245 8.090 ;
      RECT 1.925 7.800 7.425 8.060 ;
      RECT 2.525 3.775 2.845 4.095 ;
      RECT 2.525 3.805 12.115 4.065 ;
      RECT 2.525 9.125 2.845 9.445 ;
      RECT 2.525 9.155 8.095 9.415 ;
      RECT 3.125 4.775 3.445 5.095 ;
      RECT 3.125 4.805 12.745 5.065 ;
      RECT 3.125 10.125 3.445 10.445 ;
      RECT 3.125 10.155 12.745 10.415 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.125 4.075 11.445 ;
      RECT 3.755 11.155 13.345 11.415 ;
      RECT 5.095 3.775 5.415 4.095 ;
      RECT 5.095 11.125 5.415 11.445 ;
      RECT 5.765 2.420 6.085 2.740 ;
      RECT 6.435 4.775 6.755 5.095 ;
      RECT 6.435 10.125 6.755 10.445 ;
      RECT 7.105 7.770 7.425 8.090 ;
      RECT 7.775 5.775 8.095 6.095 ;
      RECT 7.775 5.805 13.345 6.065 ;
      RECT 7.775 9.125 8.095 9.445 ;
      RECT 8.445 7.130 8.765 7.450 ;
      RECT 8.445 7.160 13.945 7.420 ;
      RECT 9.115 4.775 9.435 5.095 ;
      RECT 9.115 10.125 9.435 10.445 ;
      RECT 9.785 12.480 10.105 12.800 ;
      RECT 9.785 12.510 13.945 12.770 ;
      RECT 10.455 3.775 10.775 4.095 ;
      RECT 10.455 11.125 10.775 11.445 ;
      RECT 11.795 3.775 12.115 4.095 ;
      RECT 11.795 11.125 12.115 11.445 ;
      RECT 12.425 4.775 12.745 5.095 ;
      RECT 12.425 10.125 12.745 10.445 ;
      RECT 13.025 5.775 13.345 6.095 ;
      RECT 13.025 11.125 13.345 11.445 ;
      RECT 13.625 7.130 13.945 7.450 ;
      RECT 13.625 12.480 13.945 12.800 ;
  END
END input_pair

END LIBRARY

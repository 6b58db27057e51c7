VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0 0 ;
  SIZE 15.870 BY 15.280 ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.025 5.775 13.345 11.505 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.525 3.775 2.845 9.505 ;
    END
  END drain_p
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.625 7.160 13.945 12.890 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.925 2.390 2.245 8.120 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.125 4.775 3.445 10.505 ;
    END
  END tail
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.525 13.755 14.345 14.165 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 14.745 15.335 15.155 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.745 0.535 ;
      RECT 0.125 0.535 0.535 14.745 ;
      RECT 0.125 14.745 15.745 15.155 ;
      RECT 1.115 1.115 14.755 1.525 ;
      RECT 1.115 1.525 1.525 13.755 ;
      RECT 1.115 13.755 14.755 14.165 ;
      RECT 1.525 7.155 4.920 7.485 ;
      RECT 1.525 7.795 4.920 8.125 ;
      RECT 3.830 3.070 4.000 6.800 ;
      RECT 3.830 8.480 4.000 12.210 ;
      RECT 4.250 7.155 4.920 7.485 ;
      RECT 4.250 7.795 4.920 8.125 ;
      RECT 5.170 3.070 5.340 6.800 ;
      RECT 5.170 8.480 5.340 12.210 ;
      RECT 5.590 2.385 6.260 2.715 ;
      RECT 5.590 2.385 10.280 2.715 ;
      RECT 5.590 12.565 6.260 12.895 ;
      RECT 5.590 12.565 10.280 12.895 ;
      RECT 5.805 2.430 6.045 2.670 ;
      RECT 6.510 3.070 6.680 6.800 ;
      RECT 6.510 8.480 6.680 12.210 ;
      RECT 6.930 7.155 7.600 7.485 ;
      RECT 6.930 7.155 8.940 7.485 ;
      RECT 6.930 7.795 7.600 8.125 ;
      RECT 6.930 7.795 8.940 8.125 ;
      RECT 7.145 7.840 7.385 8.080 ;
      RECT 7.850 3.070 8.020 6.800 ;
      RECT 7.850 8.480 8.020 12.210 ;
      RECT 8.270 7.155 8.940 7.485 ;
      RECT 8.270 7.795 8.940 8.125 ;
      RECT 8.485 7.200 8.725 7.440 ;
      RECT 9.190 3.070 9.360 6.800 ;
      RECT 9.190 8.480 9.360 12.210 ;
      RECT 9.610 2.385 10.280 2.715 ;
      RECT 9.610 12.565 10.280 12.895 ;
      RECT 9.825 12.610 10.065 12.850 ;
      RECT 10.530 3.070 10.700 6.800 ;
      RECT 10.530 8.480 10.700 12.210 ;
      RECT 10.950 7.155 11.620 7.485 ;
      RECT 10.950 7.155 14.345 7.485 ;
      RECT 10.950 7.795 11.620 8.125 ;
      RECT 10.950 7.795 14.345 8.125 ;
      RECT 11.870 3.070 12.040 6.800 ;
      RECT 11.870 8.480 12.040 12.210 ;
      RECT 14.345 1.525 14.755 13.755 ;
      RECT 15.335 0.535 15.745 14.745 ;
    LAYER met1 ;
      RECT 0.535 0.125 15.335 0.535 ;
      RECT 1.525 1.115 14.345 1.525 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.185 4.075 11.505 ;
      RECT 3.785 3.170 4.045 6.700 ;
      RECT 3.785 8.580 4.045 12.110 ;
      RECT 5.095 3.775 5.415 4.095 ;
      RECT 5.095 11.185 5.415 11.505 ;
      RECT 5.125 3.170 5.385 6.700 ;
      RECT 5.125 8.580 5.385 12.110 ;
      RECT 5.765 2.390 6.085 2.710 ;
      RECT 6.435 4.775 6.755 5.095 ;
      RECT 6.435 10.185 6.755 10.505 ;
      RECT 6.465 3.170 6.725 6.700 ;
      RECT 6.465 8.580 6.725 12.110 ;
      RECT 7.105 7.800 7.425 8.120 ;
      RECT 7.775 5.775 8.095 6.095 ;
      RECT 7.775 9.185 8.095 9.505 ;
      RECT 7.805 3.170 8.065 6.700 ;
      RECT 7.805 8.580 8.065 12.110 ;
      RECT 8.445 7.160 8.765 7.480 ;
      RECT 9.115 4.775 9.435 5.095 ;
      RECT 9.115 10.185 9.435 10.505 ;
      RECT 9.145 3.170 9.405 6.700 ;
      RECT 9.145 8.580 9.405 12.110 ;
      RECT 9.785 12.570 10.105 12.890 ;
      RECT 10.455 3.775 10.775 4.095 ;
      RECT 10.455 11.185 10.775 11.505 ;
      RECT 10.485 3.170 10.745 6.700 ;
      RECT 10.485 8.580 10.745 12.110 ;
      RECT 11.795 3.775 12.115 4.095 ;
      RECT 11.795 11.185 12.115 11.505 ;
      RECT 11.825 3.170 12.085 6.700 ;
      RECT 11.825 8.580 12.085 12.110 ;
      RECT 12.425 4.775 12.745 5.095 ;
      RECT 12.425 4.775 12.745 10.505 ;
      RECT 12.425 10.185 12.745 10.505 ;
    LAYER met2 ;
      RECT 1.925 2.390 2.245 2.710 ;
      RECT 1.925 2.420 6.085 2.680 ;
      RECT 1.925 7.800 2.245 8.120 ;
      RECT 1.925 7.830 7.425 8.090 ;
      RECT 2.525 3.775 2.845 4.095 ;
      RECT 2.525 3.805 12.115 4.065 ;
      RECT 2.525 9.185 2.845 9.505 ;
      RECT 2.525 9.215 8.095 9.475 ;
      RECT 3.125 4.775 3.445 5.095 ;
      RECT 3.125 4.805 12.745 5.065 ;
      RECT 3.125 10.185 3.445 10.505 ;
      RECT 3.125 10.215 12.745 10.475 ;
      RECT 3.755 3.775 4.075 4.095 ;
      RECT 3.755 11.185 4.075 11.505 ;
      RECT 3.755 11.215 13.345 11.475 ;
      RECT 5.095 3.775 5.415 4.095 ;
      RECT 5.095 11.185 5.415 11.505 ;
      RECT 5.765 2.390 6.085 2.710 ;
      RECT 6.435 4.775 6.755 5.095 ;
      RECT 6.435 10.185 6.755 10.505 ;
      RECT 7.105 7.800 7.425 8.120 ;
      RECT 7.775 5.775 8.095 6.095 ;
      RECT 7.775 5.805 13.345 6.065 ;
      RECT 7.775 9.185 8.095 9.505 ;
      RECT 8.445 7.160 8.765 7.480 ;
      RECT 8.445 7.190 13.945 7.450 ;
      RECT 9.115 4.775 9.435 5.095 ;
      RECT 9.115 10.185 9.435 10.505 ;
      RECT 9.785 12.570 10.105 12.890 ;
      RECT 9.785 12.600 13.945 12.860 ;
      RECT 10.455 3.775 10.775 4.095 ;
      RECT 10.455 11.185 10.775 11.505 ;
      RECT 11.795 3.775 12.115 4.095 ;
      RECT 11.795 11.185 12.115 11.505 ;
      RECT 12.425 4.775 12.745 5.095 ;
      RECT 12.425 10.185 12.745 10.505 ;
      RECT 13.025 5.775 13.345 6.095 ;
      RECT 13.025 11.185 13.345 11.505 ;
      RECT 13.625 7.160 13.945 7.480 ;
      RECT 13.625 12.570 13.945 12.890 ;
  END
END input_pair

END LIBRARY

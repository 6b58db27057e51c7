VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper_in
  CLASS BLOCK ;
  FOREIGN chopper_in ;
  ORIGIN 0 0 ;
  SIZE 4.430 BY 6.260 ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.085 3.980 2.345 4.630 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.085 1.630 2.345 2.280 ;
    END
  END inp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.575 1.630 2.835 4.630 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.595 1.630 1.855 4.630 ;
    END
  END outp
  PIN ph1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.935 0.940 1.255 3.290 ;
    END
  END ph1
  PIN ph2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.070 2.985 2.360 3.275 ;
    END
  END ph2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 5.725 3.895 6.135 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.305 0.535 ;
      RECT 0.125 0.535 0.535 5.725 ;
      RECT 0.125 5.725 4.305 6.135 ;
      RECT 0.935 0.935 2.135 1.265 ;
      RECT 0.975 0.980 1.215 1.220 ;
      RECT 1.640 1.450 1.810 2.460 ;
      RECT 1.640 3.800 1.810 4.810 ;
      RECT 1.805 0.935 2.135 1.265 ;
      RECT 1.805 2.645 2.625 3.615 ;
      RECT 1.805 3.285 2.135 3.615 ;
      RECT 2.095 3.010 2.335 3.250 ;
      RECT 2.130 1.450 2.300 2.460 ;
      RECT 2.130 3.800 2.300 4.810 ;
      RECT 2.295 2.645 2.625 2.975 ;
      RECT 2.295 4.995 2.625 5.325 ;
      RECT 2.295 4.995 3.495 5.325 ;
      RECT 2.620 1.450 2.790 2.460 ;
      RECT 2.620 3.800 2.790 4.810 ;
      RECT 3.215 5.040 3.455 5.280 ;
      RECT 3.895 0.535 4.305 5.725 ;
    LAYER met1 ;
      RECT 0.535 0.125 3.895 0.535 ;
      RECT 3.175 2.970 3.495 3.290 ;
      RECT 3.175 2.970 3.495 5.320 ;
      RECT 3.190 5.015 3.480 5.305 ;
    LAYER met2 ;
      RECT 0.935 2.970 1.255 3.290 ;
      RECT 0.935 3.000 3.495 3.260 ;
      RECT 3.175 2.970 3.495 3.290 ;
  END
END chopper_in

END LIBRARY

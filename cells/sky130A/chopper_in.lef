VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper_in
  CLASS BLOCK ;
  FOREIGN chopper_in ;
  ORIGIN 0 0 ;
  SIZE 4.420 BY 3.970 ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.570 1.660 2.830 2.310 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 1.660 1.850 2.310 ;
    END
  END inp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.080 1.660 2.340 2.310 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.100 1.660 1.360 2.310 ;
    END
  END outp
  PIN ph1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.820 0.955 2.110 1.245 ;
    END
  END ph1
  PIN ph2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.310 2.725 2.600 3.015 ;
    END
  END ph2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 3.435 3.885 3.845 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.295 0.535 ;
      RECT 0.125 0.535 0.535 3.435 ;
      RECT 0.125 3.435 4.295 3.845 ;
      RECT 1.145 1.480 1.315 2.490 ;
      RECT 1.310 0.935 1.640 1.265 ;
      RECT 1.310 0.935 2.620 1.265 ;
      RECT 1.635 1.480 1.805 2.490 ;
      RECT 1.800 2.705 2.130 3.035 ;
      RECT 1.800 2.705 3.110 3.035 ;
      RECT 1.845 0.980 2.085 1.220 ;
      RECT 2.125 1.480 2.295 2.490 ;
      RECT 2.290 0.935 2.620 1.265 ;
      RECT 2.335 2.750 2.575 2.990 ;
      RECT 2.615 1.480 2.785 2.490 ;
      RECT 2.780 2.705 3.110 3.035 ;
      RECT 3.105 1.480 3.275 2.490 ;
      RECT 3.885 0.535 4.295 3.435 ;
    LAYER met1 ;
      RECT 1.070 1.825 1.390 2.145 ;
      RECT 3.030 1.825 3.350 2.145 ;
      RECT 3.060 1.660 3.320 2.310 ;
    LAYER met2 ;
      RECT 1.070 1.825 1.390 2.145 ;
      RECT 1.070 1.855 3.350 2.115 ;
      RECT 3.030 1.825 3.350 2.145 ;
  END
END chopper_in

END LIBRARY

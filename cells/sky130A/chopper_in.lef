VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper_in
  CLASS BLOCK ;
  FOREIGN chopper_in ;
  ORIGIN 0 0 ;
  SIZE 4.420 BY 3.910 ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.570 1.630 2.830 2.280 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 1.630 1.850 2.280 ;
    END
  END inp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.080 1.630 2.340 2.280 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.100 1.630 1.360 2.280 ;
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
        RECT 2.310 2.665 2.600 2.955 ;
    END
  END ph2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.535 3.375 3.885 3.785 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.295 0.535 ;
      RECT 0.125 0.535 0.535 3.375 ;
      RECT 0.125 3.375 4.295 3.785 ;
      RECT 1.145 1.450 1.315 2.460 ;
      RECT 1.310 0.935 1.640 1.265 ;
      RECT 1.310 0.935 2.620 1.265 ;
      RECT 1.635 1.450 1.805 2.460 ;
      RECT 1.800 2.645 2.130 2.975 ;
      RECT 1.800 2.645 3.110 2.975 ;
      RECT 1.845 0.980 2.085 1.220 ;
      RECT 2.125 1.450 2.295 2.460 ;
      RECT 2.290 0.935 2.620 1.265 ;
      RECT 2.335 2.690 2.575 2.930 ;
      RECT 2.615 1.450 2.785 2.460 ;
      RECT 2.780 2.645 3.110 2.975 ;
      RECT 3.105 1.450 3.275 2.460 ;
      RECT 3.885 0.535 4.295 3.375 ;
    LAYER met1 ;
      RECT 1.070 1.795 1.390 2.115 ;
      RECT 3.030 1.795 3.350 2.115 ;
      RECT 3.060 1.630 3.320 2.280 ;
    LAYER met2 ;
      RECT 1.070 1.795 1.390 2.115 ;
      RECT 1.070 1.825 3.350 2.085 ;
      RECT 3.030 1.795 3.350 2.115 ;
  END
END chopper_in

END LIBRARY

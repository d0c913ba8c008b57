VERSION 5.7 ;
MACRO sab_case
  CLASS CORE ;
  SIZE 10.000 BY 26.460 ;
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 10.000 2.000 ;
      LAYER Metal5 ;
        RECT 4.000 0.300 5.000 1.980 ;
      LAYER TopMetal1 ;
        RECT 1.100 3.080 8.900 25.360 ;
        RECT 3.680 0.850 5.320 3.080 ;
    END
  END VEE
  OBS
      LAYER Metal2 ;
        RECT 2.000 2.000 3.000 20.000 ;
      LAYER Metal5 ;
        RECT 0.300 2.280 9.700 26.160 ;
    ANTENNAGATEAREA 0.5 ;
  END
END sab_case
END LIBRARY

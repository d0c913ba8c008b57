VERSION 5.7 ;
MACRO sab_case
  SIZE 10.000 BY 26.460 ;
  OBS
      LAYER TopMetal1 ;
        POLYGON 1 1 5 1 5 5 1 5 ;
  END
END sab_case
END LIBRARY

# Synthetic LEF of the latch tests; its SIZE gives the Liberty area only
VERSION 5.7 ;
MACRO sab_cml_latch_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 54.720 BY 26.460 ;
  SITE sab_site ;
END sab_cml_latch_x1
END LIBRARY

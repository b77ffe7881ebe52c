VERSION 5.7 ;
MACRO ulox_endcap
  CLASS ENDCAP PRE ;
  SIZE 0.46 BY 2.38 ;
  SITE ulox_7t ;
END ulox_endcap
MACRO ulox_spare
  CLASS CORE ;
  SIZE 0.92 BY 2.38 ;
  SITE ulox_7t ;
END ulox_spare
END LIBRARY

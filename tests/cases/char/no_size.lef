MACRO ulox_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
END ulox_inv_1

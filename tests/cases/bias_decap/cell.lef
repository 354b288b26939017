VERSION 5.7 ;
MACRO bias_decap
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.000 BY 70.000 ;
END bias_decap
END LIBRARY

VERSION 5.7 ;
MACRO omdcvs_inv_1
  CLASS CORE ;
  FOREIGN omdcvs_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY ;
  SYMMETRY X Y ;
END omdcvs_inv_1
END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE omdcvs_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END omdcvs_site

END LIBRARY

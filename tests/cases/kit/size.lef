VERSION 5.7 ;
MACRO small_cell
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END small_cell
MACRO large_cell
  CLASS CORE ;
  SIZE 27.600 BY 4.080 ;
END large_cell
END LIBRARY

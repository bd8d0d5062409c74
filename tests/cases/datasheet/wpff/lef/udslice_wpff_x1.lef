# Datasheet test case: size only
MACRO udslice_wpff_x1
  CLASS CORE ;
  SIZE 15.640 BY 2.720 ;
END udslice_wpff_x1
END LIBRARY

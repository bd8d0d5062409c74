VERSION 5.7 ;
MACRO udslice_csa_static_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SITE unithd ;
END udslice_csa_static_x1
MACRO udslice_csa_dcvs_sum_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SITE unithd ;
END udslice_csa_dcvs_sum_x1
END LIBRARY

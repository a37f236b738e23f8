VERSION 5.8 ;

MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END case_inv_1

END LIBRARY

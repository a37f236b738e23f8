VERSION 5.8 ;

MACRO case_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
END case_nand2_1

MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END case_inv_1

END LIBRARY

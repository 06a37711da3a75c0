VERSION 5.8 ;
MACRO pe_sfdly_1
  CLASS CORE ;
  SIZE 3.84 BY wide ;
  SITE CoreSite ;
END pe_sfdly_1
END LIBRARY

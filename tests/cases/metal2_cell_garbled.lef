VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pd_test_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SITE CoreSite ;
  OBS
    LAYER Metal2 ;
      RECT 1.2 0.8 1.4 ;
  END
END pd_test_1

END LIBRARY

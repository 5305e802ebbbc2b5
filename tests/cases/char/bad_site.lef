VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bad_site
  CLASS CORE ;
  FOREIGN bad_site ;
  ORIGIN 0 0 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END bad_site

END LIBRARY

VERSION 5.7 ;

SITE ShortSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.5 ;
END ShortSite

END LIBRARY

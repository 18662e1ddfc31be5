VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE AlderSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END AlderSite

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ilde_15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.10 ;
END ilde_15t

END LIBRARY

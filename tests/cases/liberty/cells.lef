VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_xor3
  CLASS CORE ;
  FOREIGN case_xor3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.100 ;
  SYMMETRY X Y ;
  SITE ilde_15t ;
END case_xor3
MACRO case_inv
  CLASS CORE ;
  FOREIGN case_inv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.100 ;
  SYMMETRY X Y ;
  SITE ilde_15t ;
END case_inv
END LIBRARY

# outline of the stand-in, two ilde_fa_1 side by side, for its Liberty area
VERSION 5.7 ;
MACRO cmp42_standin
  CLASS CORE ;
  SIZE 8.280 BY 5.100 ;
END cmp42_standin
END LIBRARY

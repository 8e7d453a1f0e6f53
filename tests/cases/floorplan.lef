VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE itSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END itSite

MACRO it_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE itSite ;
END it_tap

MACRO wide14
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.720 BY 4.620 ;
  SYMMETRY X Y ;
  SITE itSite ;
END wide14

MACRO narrow3
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE itSite ;
END narrow3

END LIBRARY

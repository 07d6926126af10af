VERSION 5.7 ;
SITE CMLSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.960 BY 37.800 ;
END CMLSite
END LIBRARY

# Release 1 abstract written by magic/lef.tcl (python3 -m cmlcells lef) at commit 4b2bc4a, kept as an input of the rail check's cases
VERSION 5.7 ;
SITE CMLSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.960 BY 37.800 ;
END CMLSite
END LIBRARY

# ----------------------------------------------------------------------
# dais_site.lef  Row site written by python3 -m dais.lef --site
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE dais_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 12.600 ;
END dais_site

END LIBRARY

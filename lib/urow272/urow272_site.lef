# urow272: the core site, from rules/rows.yaml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE urow272_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.720 ;
END urow272_site

END LIBRARY

# ----------------------------------------------------------------------------
#  hvcells_site.lef    double-height site of hvcells
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE HvDoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END HvDoubleSite

END LIBRARY

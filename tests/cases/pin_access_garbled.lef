# ----------------------------------------------------------------------------
#  pin_access_garbled.lef    hv_inv_1 abstract with a three-number RECT
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_1 0 0 ;
  SIZE 7.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 1.420 3.670 ;
    END
  END A
END hv_inv_1

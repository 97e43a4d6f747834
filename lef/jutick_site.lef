# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE jutick
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END jutick

END LIBRARY

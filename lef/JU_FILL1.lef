# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO JU_FILL1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN JU_FILL1 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SYMMETRY X Y ;
  SITE jutick ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 0.48 3.09 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.48 0.15 ;
    END
  END VSS
END JU_FILL1

END LIBRARY

# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO JU_TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN JU_TAP 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SYMMETRY X Y ;
  SITE jutick ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 1.44 3.09 ;
        RECT 0.64 1.855 0.8 3.09 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.64 -0.15 0.8 0.97 ;
    END
  END VSS
END JU_TAP

END LIBRARY

# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO JU_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN JU_INV_X1 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SYMMETRY X Y ;
  SITE jutick ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.6 0.595 1.82 ;
        RECT 0.385 1.6 0.545 1.76 ;
        RECT 0.095 1.575 0.545 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.34 1.105 0.53 ;
        RECT 0.895 0.34 1.055 0.53 ;
        RECT 0.845 2.02 1.105 2.21 ;
        RECT 0.845 2.39 1.105 2.6 ;
        RECT 0.895 2.02 1.055 2.6 ;
        RECT 0.385 0.76 0.545 0.92 ;
        RECT 0.385 1.18 0.545 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 0.895 0.34 1.055 0.5 ;
        RECT 0.895 0.76 1.055 0.92 ;
        RECT 0.895 1.18 1.055 1.34 ;
        RECT 0.895 1.6 1.055 1.76 ;
        RECT 0.895 2.02 1.055 2.18 ;
        RECT 0.895 2.44 1.055 2.6 ;
        RECT 0.385 1.18 0.8 1.34 ;
        RECT 0.64 1.18 1.055 1.34 ;
        RECT 0.385 0.76 0.545 1.34 ;
        RECT 0.895 0.34 1.055 0.92 ;
        RECT 0.895 0.76 1.055 1.34 ;
        RECT 0.895 1.18 1.055 1.76 ;
        RECT 0.895 1.6 1.055 2.18 ;
        RECT 0.895 2.02 1.055 2.6 ;
        RECT 0.545 1.18 0.64 1.34 ;
        RECT 0.545 1.18 0.64 1.34 ;
        RECT 0.545 1.18 0.64 1.34 ;
        RECT 0.545 1.18 0.64 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.8 1.18 0.895 1.34 ;
        RECT 0.095 0.735 0.545 0.945 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 1.44 3.09 ;
        RECT 0.335 2.02 0.595 2.21 ;
        RECT 0.335 2.39 0.595 2.6 ;
        RECT 0.385 2.02 0.545 2.94 ;
        RECT 0.385 2.02 0.545 2.18 ;
        RECT 0.385 2.44 0.545 2.6 ;
        RECT 0.385 2.02 0.545 2.6 ;
        RECT 0.385 2.44 0.545 2.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.335 0.34 0.595 0.53 ;
        RECT 0.385 0 0.545 0.53 ;
        RECT 0.385 0.34 0.545 0.5 ;
        RECT 0.385 0 0.545 0.5 ;
    END
  END VSS
END JU_INV_X1

END LIBRARY

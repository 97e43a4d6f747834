# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO JU_DLY_TDC_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN JU_DLY_TDC_X1 0 0 ;
  SIZE 2.4 BY 2.94 ;
  SYMMETRY X Y ;
  SITE jutick ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.6 0.805 1.82 ;
        RECT 0.34 1.6 0.5 1.76 ;
        RECT 0.595 1.6 0.755 1.76 ;
        RECT 0.34 1.6 0.755 1.76 ;
        RECT 0.5 1.6 0.595 1.76 ;
        RECT 0.5 1.6 0.545 1.785 ;
        RECT 0.5 1.6 0.595 1.76 ;
        RECT 0.5 1.6 0.545 1.76 ;
        RECT 0.095 1.575 0.5 1.785 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 0.34 1.6 0.53 ;
        RECT 1.39 0.34 1.55 0.53 ;
        RECT 1.34 2.41 1.6 2.6 ;
        RECT 1.39 2.41 1.55 2.6 ;
        RECT 1.135 0.76 1.295 0.92 ;
        RECT 1.39 0.34 1.55 0.5 ;
        RECT 1.39 0.76 1.55 0.92 ;
        RECT 1.39 2.44 1.55 2.6 ;
        RECT 1.645 0.34 1.805 0.5 ;
        RECT 1.645 0.76 1.805 0.92 ;
        RECT 1.645 1.6 1.805 1.76 ;
        RECT 1.645 2.02 1.805 2.18 ;
        RECT 1.645 2.44 1.805 2.6 ;
        RECT 1.9 0.34 2.06 0.5 ;
        RECT 1.9 0.76 2.06 0.92 ;
        RECT 1.9 1.18 2.06 1.34 ;
        RECT 1.9 1.6 2.06 1.76 ;
        RECT 1.135 0.76 1.55 0.92 ;
        RECT 1.39 0.34 1.805 0.5 ;
        RECT 1.39 0.76 1.805 0.92 ;
        RECT 1.39 2.44 1.805 2.6 ;
        RECT 1.645 0.34 2.06 0.5 ;
        RECT 1.645 0.76 2.06 0.92 ;
        RECT 1.645 1.6 2.06 1.76 ;
        RECT 1.39 0.34 1.55 0.92 ;
        RECT 1.645 1.6 1.805 2.18 ;
        RECT 1.645 2.02 1.805 2.6 ;
        RECT 1.9 0.34 2.06 0.92 ;
        RECT 1.9 0.76 2.06 1.34 ;
        RECT 1.9 1.18 2.06 1.76 ;
        RECT 1.345 0.735 1.39 0.92 ;
        RECT 1.345 0.76 1.39 0.92 ;
        RECT 1.345 0.76 1.39 0.92 ;
        RECT 1.295 0.76 1.39 0.92 ;
        RECT 1.295 0.76 1.39 0.92 ;
        RECT 1.295 0.76 1.39 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.805 0.34 1.9 0.5 ;
        RECT 1.805 0.34 1.9 0.5 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.55 2.44 1.645 2.6 ;
        RECT 1.55 2.44 1.645 2.6 ;
        RECT 1.805 0.34 1.9 0.5 ;
        RECT 1.805 0.34 1.9 0.5 ;
        RECT 1.6 0.34 1.645 0.5 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.6 0.34 1.645 0.5 ;
        RECT 1.55 0.34 1.645 0.5 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.805 0.76 1.9 0.92 ;
        RECT 1.805 1.6 1.9 1.76 ;
        RECT 1.805 1.6 1.9 1.76 ;
        RECT 1.805 1.6 1.9 1.76 ;
        RECT 1.805 1.6 1.9 1.76 ;
        RECT 1.6 2.41 1.645 2.6 ;
        RECT 1.55 2.41 1.645 2.6 ;
        RECT 1.6 2.44 1.645 2.6 ;
        RECT 1.55 2.44 1.645 2.6 ;
        RECT 1.055 0.735 1.345 0.945 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 2.4 3.09 ;
        RECT 0.83 2.41 1.09 2.6 ;
        RECT 0.88 2.41 1.04 2.94 ;
        RECT 0.88 2.44 1.04 2.6 ;
        RECT 0.88 2.44 1.04 2.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 2.4 0.15 ;
        RECT 0.83 0.34 1.09 0.53 ;
        RECT 0.88 0 1.04 0.53 ;
        RECT 0.88 0.34 1.04 0.5 ;
        RECT 0.88 0 1.04 0.5 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.34 0.55 0.53 ;
      RECT 0.34 0.34 0.5 0.53 ;
      RECT 0.29 2.41 0.55 2.6 ;
      RECT 0.34 2.41 0.5 2.6 ;
      RECT 1.085 1.6 1.345 1.82 ;
      RECT 1.34 1.18 1.6 1.34 ;
      RECT 0.34 0.34 0.5 0.5 ;
      RECT 0.34 0.76 0.5 0.92 ;
      RECT 0.34 1.18 0.5 1.34 ;
      RECT 0.34 2.02 0.5 2.18 ;
      RECT 0.34 2.44 0.5 2.6 ;
      RECT 0.595 1.18 0.755 1.34 ;
      RECT 0.595 2.02 0.755 2.18 ;
      RECT 0.88 1.18 1.04 1.34 ;
      RECT 0.88 2.02 1.04 2.18 ;
      RECT 1.135 1.18 1.295 1.34 ;
      RECT 1.135 1.6 1.295 1.76 ;
      RECT 1.135 2.02 1.295 2.18 ;
      RECT 1.39 1.18 1.55 1.34 ;
      RECT 0.34 1.18 0.755 1.34 ;
      RECT 0.34 2.02 0.755 2.18 ;
      RECT 0.595 1.18 1.04 1.34 ;
      RECT 0.595 2.02 1.04 2.18 ;
      RECT 0.88 1.18 1.295 1.34 ;
      RECT 0.88 2.02 1.295 2.18 ;
      RECT 1.135 1.18 1.55 1.34 ;
      RECT 0.34 0.34 0.5 0.92 ;
      RECT 0.34 0.76 0.5 1.34 ;
      RECT 0.34 2.02 0.5 2.6 ;
      RECT 1.135 1.6 1.295 2.18 ;
      RECT 0.5 1.18 0.595 1.34 ;
      RECT 0.5 1.18 0.595 1.34 ;
      RECT 0.5 1.18 0.595 1.34 ;
      RECT 0.5 1.18 0.595 1.34 ;
      RECT 0.755 1.18 0.88 1.34 ;
      RECT 0.755 1.18 0.88 1.34 ;
      RECT 0.5 2.02 0.595 2.18 ;
      RECT 0.5 2.02 0.595 2.18 ;
      RECT 0.755 2.02 0.88 2.18 ;
      RECT 0.755 2.02 0.88 2.18 ;
      RECT 0.5 2.02 0.595 2.18 ;
      RECT 0.5 2.02 0.595 2.18 ;
      RECT 0.755 1.18 0.88 1.34 ;
      RECT 0.755 1.18 0.88 1.34 ;
      RECT 1.04 1.18 1.135 1.34 ;
      RECT 1.04 1.18 1.135 1.34 ;
      RECT 0.755 2.02 0.88 2.18 ;
      RECT 0.755 2.02 0.88 2.18 ;
      RECT 1.04 2.02 1.135 2.18 ;
      RECT 1.04 2.02 1.135 2.18 ;
      RECT 1.04 1.18 1.135 1.34 ;
      RECT 1.04 1.18 1.135 1.34 ;
      RECT 1.295 1.18 1.39 1.34 ;
      RECT 1.295 1.18 1.34 1.34 ;
      RECT 1.04 2.02 1.135 2.18 ;
      RECT 1.04 2.02 1.135 2.18 ;
      RECT 1.295 1.18 1.39 1.34 ;
      RECT 1.295 1.18 1.34 1.34 ;
  END
END JU_DLY_TDC_X1

END LIBRARY

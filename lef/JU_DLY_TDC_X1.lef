# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO JU_DLY_TDC_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN JU_DLY_TDC_X1 0 0 ;
  SIZE 1.92 BY 2.94 ;
  SYMMETRY X Y ;
  SITE jutick ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 1.6 0.565 1.82 ;
        RECT 0.355 1.6 0.515 1.76 ;
        RECT 0.095 1.575 0.515 1.785 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 0.34 1.615 0.53 ;
        RECT 1.405 0.34 1.565 0.53 ;
        RECT 1.355 2.02 1.615 2.19 ;
        RECT 1.405 2.02 1.565 2.19 ;
        RECT 1.405 0.34 1.565 0.5 ;
        RECT 1.405 0.76 1.565 0.92 ;
        RECT 1.405 1.18 1.565 1.34 ;
        RECT 1.405 1.6 1.565 1.76 ;
        RECT 1.405 2.02 1.565 2.18 ;
        RECT 1.405 0.34 1.565 0.92 ;
        RECT 1.405 0.76 1.565 1.34 ;
        RECT 1.405 1.18 1.565 1.76 ;
        RECT 1.405 1.6 1.565 2.18 ;
        RECT 1.405 1.995 1.825 2.205 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 1.92 3.09 ;
        RECT 0.845 2.41 1.105 2.6 ;
        RECT 0.895 2.41 1.055 2.94 ;
        RECT 0.895 2.44 1.055 2.6 ;
        RECT 1.15 2.44 1.31 2.6 ;
        RECT 0.895 2.44 1.31 2.6 ;
        RECT 0.895 2.44 1.055 2.94 ;
        RECT 1.15 2.44 1.31 2.94 ;
        RECT 1.055 2.44 1.15 2.6 ;
        RECT 1.055 2.44 1.15 2.6 ;
        RECT 1.055 2.44 1.15 2.6 ;
        RECT 1.055 2.44 1.15 2.94 ;
        RECT 1.105 2.44 1.15 2.6 ;
        RECT 1.055 2.44 1.15 2.6 ;
        RECT 1.105 2.44 1.15 2.6 ;
        RECT 1.055 2.44 1.15 2.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.92 0.15 ;
        RECT 0.845 0.34 1.105 0.53 ;
        RECT 0.895 0 1.055 0.53 ;
        RECT 0.895 0.34 1.055 0.5 ;
        RECT 0.895 0 1.055 0.5 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.305 0.34 0.565 0.53 ;
      RECT 0.355 0.34 0.515 0.53 ;
      RECT 0.305 2.41 0.565 2.6 ;
      RECT 0.355 2.41 0.515 2.6 ;
      RECT 1.065 1.13 1.225 1.39 ;
      RECT 0.895 1.18 1.225 1.34 ;
      RECT 0.355 0.34 0.515 0.5 ;
      RECT 0.355 0.76 0.515 0.92 ;
      RECT 0.355 2.02 0.515 2.18 ;
      RECT 0.355 2.44 0.515 2.6 ;
      RECT 0.61 0.76 0.77 0.92 ;
      RECT 0.61 1.18 0.77 1.34 ;
      RECT 0.61 2.02 0.77 2.18 ;
      RECT 0.895 0.76 1.055 0.92 ;
      RECT 0.895 1.18 1.055 1.34 ;
      RECT 0.895 1.6 1.055 1.76 ;
      RECT 0.895 2.02 1.055 2.18 ;
      RECT 0.355 0.76 0.77 0.92 ;
      RECT 0.355 2.02 0.77 2.18 ;
      RECT 0.61 0.76 1.055 0.92 ;
      RECT 0.61 1.18 1.055 1.34 ;
      RECT 0.61 2.02 1.055 2.18 ;
      RECT 0.355 0.34 0.515 0.92 ;
      RECT 0.355 2.02 0.515 2.6 ;
      RECT 0.61 0.76 0.77 1.34 ;
      RECT 0.895 0.76 1.055 1.34 ;
      RECT 0.895 1.18 1.055 1.76 ;
      RECT 0.895 1.6 1.055 2.18 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.515 0.76 0.61 0.92 ;
      RECT 0.77 0.76 0.895 0.92 ;
      RECT 0.77 0.76 0.895 0.92 ;
      RECT 0.515 2.02 0.61 2.18 ;
      RECT 0.515 2.02 0.61 2.18 ;
      RECT 0.77 2.02 0.895 2.18 ;
      RECT 0.77 2.02 0.895 2.18 ;
      RECT 0.515 2.02 0.61 2.18 ;
      RECT 0.515 2.02 0.61 2.18 ;
      RECT 0.77 0.76 0.895 0.92 ;
      RECT 0.77 0.76 0.895 0.92 ;
      RECT 0.77 0.76 0.895 0.92 ;
      RECT 0.77 0.76 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 0.77 1.18 0.895 1.34 ;
      RECT 1.055 1.18 1.065 1.34 ;
      RECT 0.77 2.02 0.895 2.18 ;
      RECT 0.77 2.02 0.895 2.18 ;
      RECT 1.055 1.13 1.065 1.34 ;
      RECT 1.055 1.18 1.065 1.34 ;
      RECT 1.055 1.18 1.065 1.39 ;
  END
END JU_DLY_TDC_X1

END LIBRARY

# ---------------------------------------------------------------------------
# cells.lef : cell sizes for the area reader
# ---------------------------------------------------------------------------
VERSION 5.8 ;

SITE jutick
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END jutick

MACRO JU_FILL1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 2.94 ;
  SITE jutick ;
END JU_FILL1

MACRO JU_INV_X1
  CLASS CORE ;
  FOREIGN JU_INV_X1 0 0 ;
  SIZE 1.44 BY 2.94 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.6 0.595 1.82 ;
    END
  END A
END JU_INV_X1

MACRO JU_GARBLED_X1
  CLASS CORE ;
  SIZE 1.44 2.94 ;
END JU_GARBLED_X1

END LIBRARY

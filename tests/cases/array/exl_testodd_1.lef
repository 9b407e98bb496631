# Test cell for the block generator tests, written for them.
VERSION 5.8 ;

MACRO exl_testodd_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exl_testodd_1 0 0 ;
  SIZE 0.49 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.6 0.36 2.0 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.6 0.66 2.0 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.49 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.49 0.22 ;
    END
  END VSS
END exl_testodd_1

END LIBRARY

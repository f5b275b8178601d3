VERSION 5.8 ;

MACRO hv_tie_1
  CLASS CORE ;
  SIZE 2.400 BY 4.620 ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END L_HI
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END hv_tie_1

END LIBRARY

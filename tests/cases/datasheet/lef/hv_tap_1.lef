VERSION 5.8 ;

MACRO hv_tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.480 BY 4.620 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END hv_tap_1

END LIBRARY

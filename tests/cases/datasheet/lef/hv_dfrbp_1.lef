VERSION 5.8 ;

MACRO hv_dfrbp_1
  CLASS CORE ;
  SIZE 16.320 BY 4.620 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END hv_dfrbp_1

END LIBRARY

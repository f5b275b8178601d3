VERSION 5.8 ;

MACRO hv_inv_1
  CLASS CORE ;
  SIZE 2.880 BY 4.620 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END hv_inv_1

END LIBRARY

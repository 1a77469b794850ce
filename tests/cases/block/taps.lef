VERSION 5.8 ;
MACRO boost_vctap_1
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
  PIN VDDP
    USE POWER ;
  END VDDP
  PIN VSSP
    USE GROUND ;
  END VSSP
END boost_vctap_1
END LIBRARY

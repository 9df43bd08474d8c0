VERSION 5.7 ;
MACRO test_inv_1
  CLASS CORE ;
  SIZE 1.380 BY ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END test_inv_1
END LIBRARY

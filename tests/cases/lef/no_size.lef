VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO test_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.995 0.430 1.325 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.765 0.255 1.295 2.465 ;
    END
  END Y
END test_inv_1
END LIBRARY

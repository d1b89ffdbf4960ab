MACRO cellone
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END cellone

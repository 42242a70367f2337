VERSION 5.7 ;

MACRO test_inv
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN Y
    PORT
      LAYER Metal1 ;
        RECT 0.87 0.61 1.055 3.18 ;
        RECT 0.87 1.52 1.59 1.85 ;
    END
  END Y
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.25 1.5 0.65 1.9 ;
    END
  END A
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
END test_inv

MACRO test_thin
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.45 1.9 ;
    END
  END A
END test_thin

MACRO test_garbled
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.45 ;
    END
  END A
END test_garbled

MACRO test_letters
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.7 x ;
    END
  END A
END test_letters

END LIBRARY

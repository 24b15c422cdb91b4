VERSION 5.7 ;
MACRO ophlo_macro
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 500.000 BY 200.000 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 349.500 0.000 350.500 7.550 ;
      LAYER Metal5 ;
        RECT 1.000 1.000 2.000 2.000 ;
    END
  END VDD
  PIN TP
    PORT
      LAYER TopMetal2 ;
        RECT 480.000 141.100 500.000 152.400 ;
    END
  END TP
  PIN VREF
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.150 33.500 52.650 ;
    END
  END VREF
  OBS
      LAYER Metal1 ;
        RECT 32.200 22.400 400.000 154.700 ;
  END
END ophlo_macro
END LIBRARY

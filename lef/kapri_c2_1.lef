VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kapri_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kapri_c2_1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kapri_double ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.34 0.98 1.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.82 1.46 2.08 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.361 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.65 0.55 1.87 3.21 ;
        RECT 1.87 1.34 2.79 1.6 ;
        RECT 1.87 1.82 2.125 2.08 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 2.27 0.79 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.83 4 1.05 4.6 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.57 0.22 0.79 1.15 ;
        RECT 0.83 6.8 1.05 7.34 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 4.325 0.535 4.34 ;
      RECT 0.32 4.34 0.54 5 ;
      RECT 1.65 4.34 1.87 5.8 ;
      RECT 0.69 5.8 2.125 6.06 ;
      RECT 1.65 6.06 1.87 7.06 ;
      RECT 0.32 6.28 0.54 7.06 ;
      RECT 0.54 6.28 1.43 6.54 ;
    LAYER Via1 ;
      RECT 0.335 4.375 0.525 4.565 ;
      RECT 0.335 6.565 0.525 6.755 ;
    LAYER Metal2 ;
      RECT 0.33 4.325 0.53 6.805 ;
  END
END kapri_c2_1

END LIBRARY

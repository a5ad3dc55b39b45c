VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kapri_mc2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kapri_mc2_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kapri_double ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.34 2.03 1.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.094 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 5.32 2.52 5.58 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.361 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.7 0.55 2.92 3.21 ;
        RECT 2.92 1.34 3.75 1.6 ;
        RECT 2.92 1.82 3.175 2.08 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 1.62 2.27 1.84 3.56 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.8 4 1.02 4.6 ;
        RECT 1.88 4 2.1 4.6 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.62 0.22 1.84 1.15 ;
        RECT 0.8 6.8 1.02 7.34 ;
        RECT 1.88 6.8 2.1 7.34 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.115 1.82 2.51 2.08 ;
      RECT 1.375 4.325 1.585 4.34 ;
      RECT 0.29 4.34 0.51 7.06 ;
      RECT 1.37 4.34 1.59 5 ;
      RECT 2.7 4.34 2.92 5.8 ;
      RECT 0.51 5.8 1.275 6.06 ;
      RECT 1.74 5.8 3.175 6.06 ;
      RECT 2.7 6.06 2.92 7.06 ;
      RECT 1.37 6.28 1.59 7.06 ;
      RECT 1.59 6.28 2.48 6.54 ;
    LAYER Via1 ;
      RECT 1.385 4.375 1.575 4.565 ;
      RECT 1.385 6.565 1.575 6.755 ;
    LAYER Metal2 ;
      RECT 1.38 4.325 1.58 6.805 ;
  END
END kapri_mc2_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kapri_mc2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kapri_mc2_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kapri_double ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.34 1.97 1.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.094 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 5.32 2.46 5.58 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.361 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.645 4.325 2.855 4.34 ;
        RECT 2.64 4.34 2.86 7.06 ;
        RECT 1.68 5.8 2.64 6.06 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 1.56 2.27 1.78 3.56 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.8 4 1.02 4.6 ;
        RECT 1.82 4 2.04 4.6 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.56 0.22 1.78 1.15 ;
        RECT 0.8 6.8 1.02 7.34 ;
        RECT 1.82 6.8 2.04 7.34 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.64 0.55 2.86 3.21 ;
      RECT 0.255 1.82 2.45 2.08 ;
      RECT 0.295 4.325 0.505 4.34 ;
      RECT 1.315 4.325 1.525 4.34 ;
      RECT 0.29 4.34 0.51 7.06 ;
      RECT 1.31 4.34 1.53 5 ;
      RECT 1.31 6.28 1.53 7.06 ;
      RECT 1.53 6.28 2.42 6.54 ;
    LAYER Via1 ;
      RECT 0.305 1.855 0.495 2.045 ;
      RECT 2.655 2.965 2.845 3.155 ;
      RECT 0.305 4.375 0.495 4.565 ;
      RECT 1.325 4.375 1.515 4.565 ;
      RECT 2.655 4.375 2.845 4.565 ;
      RECT 1.325 6.565 1.515 6.755 ;
    LAYER Metal2 ;
      RECT 0.3 1.805 0.5 4.615 ;
      RECT 2.65 2.915 2.85 4.615 ;
      RECT 1.32 4.325 1.52 6.805 ;
  END
END kapri_mc2_1

END LIBRARY

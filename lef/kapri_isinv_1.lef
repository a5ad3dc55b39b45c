VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kapri_isinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kapri_isinv_1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kapri_double ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.82 0.98 2.08 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.096 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.34 0.98 1.6 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.116 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 0.55 1.56 3.21 ;
        RECT 1.56 1.34 2.31 1.6 ;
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
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.57 0.22 0.79 1.15 ;
        RECT 0 7.34 2.4 7.78 ;
    END
  END VSS
END kapri_isinv_1

END LIBRARY

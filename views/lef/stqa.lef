# stqa cell library LEF, written by tools/gen_lef.py from the cells' layout (do not edit).

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO stqa_tspc_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN stqa_tspc_dff_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.185 0.6 4.475 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.205 ;
        RECT 0.335 1.995 0.855 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.33 0.675 1.785 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.22 0.85 0.76 ;
      RECT 3.57 0.22 3.73 1.1 ;
      RECT 0.18 0.6 0.34 0.99 ;
      RECT 1.68 0.6 1.84 1.52 ;
      RECT 2.19 0.6 2.35 0.99 ;
      RECT 0.13 0.99 1.34 1.15 ;
      RECT 1.34 0.99 1.5 2.34 ;
      RECT 2.14 0.99 3.39 1.15 ;
      RECT 3.23 1.15 3.39 3.28 ;
      RECT 1.84 1.36 3.05 1.52 ;
      RECT 3.39 1.36 4.005 1.52 ;
      RECT 2.19 1.52 2.35 3.28 ;
      RECT 1.2 2.34 1.5 3.28 ;
      RECT 3.74 2.34 3.9 3.56 ;
      RECT 0.13 2.39 0.39 3.56 ;
      RECT 2.7 2.68 2.86 3.56 ;
  END
END stqa_tspc_dff_1

MACRO stqa_tspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN stqa_tspc_div2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7676 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.185 0.76 4.475 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4329 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.535 1.065 1.825 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.22 0.85 0.76 ;
      RECT 3.57 0.22 3.73 1.1 ;
      RECT 4.76 0.22 4.92 1.1 ;
      RECT 0.18 0.5 0.34 1.31 ;
      RECT 1.68 0.69 1.84 2.41 ;
      RECT 2.19 0.76 2.35 1.15 ;
      RECT 0.34 1.15 1.34 1.31 ;
      RECT 1.34 1.15 1.5 2.25 ;
      RECT 2.14 1.15 3.39 1.31 ;
      RECT 3.23 1.31 3.39 3.28 ;
      RECT 1.84 1.52 3.05 1.68 ;
      RECT 3.39 1.52 4.005 1.68 ;
      RECT 1.15 2.25 1.5 2.41 ;
      RECT 3.74 2.34 3.9 3.56 ;
      RECT 4.76 2.34 4.92 3.56 ;
      RECT 0.3 2.59 3.23 2.75 ;
      RECT 1.63 2.93 2.4 3.23 ;
      RECT 0.18 3.02 0.34 3.56 ;
      RECT 2.7 3.02 2.86 3.56 ;
  END
END stqa_tspc_div2_1

END LIBRARY

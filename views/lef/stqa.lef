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

MACRO stqa_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN stqa_div2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 0.6 9.84 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.955 1.065 2.245 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.935 1.955 7.37 2.305 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.22 0.85 0.76 ;
      RECT 3.895 0.22 4.055 0.99 ;
      RECT 6.955 0.22 7.115 0.76 ;
      RECT 8.995 0.22 9.155 0.76 ;
      RECT 4.38 0.4 4.59 0.835 ;
      RECT 4.89 0.4 5.1 0.835 ;
      RECT 7.95 0.4 8.16 0.835 ;
      RECT 0.18 0.5 0.34 3.28 ;
      RECT 1.345 0.5 1.505 3.28 ;
      RECT 5.425 0.5 5.585 1.27 ;
      RECT 8.485 0.5 8.645 3.28 ;
      RECT 1.83 0.57 2.04 1.005 ;
      RECT 2.365 0.73 2.525 1.33 ;
      RECT 0.34 1.17 1.155 1.33 ;
      RECT 2.525 1.17 3.27 1.33 ;
      RECT 3.59 1.27 6.445 1.43 ;
      RECT 6.445 1.27 6.605 3.28 ;
      RECT 3.11 1.33 3.27 1.77 ;
      RECT 8.83 1.355 9.04 2.03 ;
      RECT 1.505 1.51 2.83 1.67 ;
      RECT 3.27 1.61 6.265 1.77 ;
      RECT 7.67 1.61 8.485 1.77 ;
      RECT 4.915 1.77 5.075 3.05 ;
      RECT 1.855 1.95 2.015 3.28 ;
      RECT 2.015 1.95 3.85 2.11 ;
      RECT 0.69 2.68 0.85 3.56 ;
      RECT 5.935 2.68 6.095 3.56 ;
      RECT 5.4 2.775 5.61 3.21 ;
      RECT 3.385 2.79 3.545 3.56 ;
      RECT 2.34 2.945 2.55 3.38 ;
      RECT 2.85 2.945 3.06 3.38 ;
      RECT 7.44 2.945 7.65 3.38 ;
      RECT 6.955 3.02 7.115 3.56 ;
      RECT 7.975 3.02 8.135 3.56 ;
      RECT 8.995 3.02 9.155 3.56 ;
    LAYER Metal2 ;
      RECT 2.345 0.105 8.835 0.305 ;
      RECT 8.835 0.105 9.035 1.645 ;
      RECT 2.345 0.305 2.545 3.245 ;
      RECT 4.895 0.305 5.095 0.805 ;
      RECT 4.385 0.515 4.585 3.475 ;
      RECT 7.955 0.515 8.155 3.675 ;
      RECT 1.835 0.715 2.035 3.475 ;
      RECT 5.405 2.775 5.605 3.475 ;
      RECT 2.855 3.005 3.055 3.475 ;
      RECT 7.445 3.005 7.645 3.475 ;
      RECT 1.835 3.475 7.955 3.675 ;
  END
END stqa_div2_1

END LIBRARY

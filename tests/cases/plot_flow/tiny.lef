# A tiny cell library for tests/plot_flow_test.py: one site, the kit's cell classes, sizes chosen
# so that each kind's area is distinct (um).
VERSION 5.8 ;
SITE coresite
  CLASS CORE ;
  SIZE 0.054 BY 0.270 ;
END coresite

MACRO INVx1
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
  SITE coresite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END INVx1

MACRO DFFLQNx1
  CLASS CORE ;
  SIZE 1.08 BY 0.27 ;
  SITE coresite ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END QN
END DFFLQNx1

MACRO TAPCELL
  CLASS CORE WELLTAP ;
  SIZE 0.108 BY 0.27 ;
  SITE coresite ;
END TAPCELL

MACRO DECAPx1
  CLASS CORE SPACER ;
  SIZE 0.216 BY 0.27 ;
  SITE coresite ;
END DECAPx1

MACRO FILLERxp5
  CLASS CORE SPACER ;
  SIZE 0.054 BY 0.27 ;
  SITE coresite ;
END FILLERxp5

END LIBRARY

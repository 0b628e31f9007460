VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO efi_spare_c
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efi_spare_c 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 1.52 0.535 1.88 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 1.52 1.675 1.88 ;
    END
  END B
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.52 2.755 1.88 ;
    END
  END A2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2115 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.5 0.535 0.85 ;
        RECT 0.275 0.5 0.535 1.34 ;
        RECT 0.275 1.18 1.105 1.34 ;
        RECT 0.845 1.18 1.105 3.28 ;
        RECT 0.845 2.93 1.105 3.28 ;
    END
  END Y
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2010 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 0.5 2.185 0.85 ;
        RECT 1.925 0.5 2.185 3.28 ;
        RECT 1.925 2.93 2.185 3.28 ;
    END
  END Y2
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1005 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.225 1.03 5.485 1.39 ;
        RECT 5.225 1.03 5.485 3.28 ;
        RECT 5.225 2.93 5.485 3.28 ;
    END
  END L_HI
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1005 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 0.5 3.835 0.85 ;
        RECT 3.575 0.5 3.835 1.87 ;
        RECT 3.575 1.51 3.835 1.87 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.275 2.93 0.535 3.28 ;
        RECT 0.275 2.93 0.535 4 ;
        RECT 1.415 2.93 1.675 3.28 ;
        RECT 1.415 2.93 1.675 4 ;
        RECT 3.065 2.93 3.325 3.28 ;
        RECT 3.065 2.93 3.325 4 ;
        RECT 3.575 2.93 3.835 3.28 ;
        RECT 3.575 2.93 3.835 4 ;
        RECT 4.655 2.93 4.915 3.28 ;
        RECT 4.655 2.93 4.915 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.415 -0.22 1.675 0.85 ;
        RECT 1.415 0.5 1.675 0.85 ;
        RECT 3.065 -0.22 3.325 0.85 ;
        RECT 3.065 0.5 3.325 0.85 ;
        RECT 4.145 -0.22 4.405 0.85 ;
        RECT 4.145 0.5 4.405 0.85 ;
        RECT 5.225 -0.22 5.485 0.85 ;
        RECT 5.225 0.5 5.485 0.85 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0.5 1.105 0.85 ;
      RECT 2.495 0.5 2.755 0.85 ;
      RECT 2.495 2.93 2.755 3.28 ;
      RECT 4.145 1.03 4.405 1.39 ;
      RECT 4.145 1.03 4.405 3.28 ;
      RECT 4.145 2.93 4.405 3.28 ;
      RECT 4.655 0.5 4.915 0.85 ;
      RECT 4.655 0.5 4.915 1.87 ;
      RECT 4.655 1.51 4.915 1.87 ;
  END
END efi_spare_c

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO efi_nand2_min
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efi_nand2_min 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 1.52 0.52 1.88 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.52 1.66 1.88 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2115 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 0.5 0.52 0.85 ;
        RECT 0.26 0.5 0.52 1.34 ;
        RECT 0.26 1.18 1.09 1.34 ;
        RECT 0.83 1.18 1.09 3.28 ;
        RECT 0.83 2.93 1.09 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.26 2.93 0.52 3.28 ;
        RECT 0.26 2.93 0.52 4 ;
        RECT 1.4 2.93 1.66 3.28 ;
        RECT 1.4 2.93 1.66 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.4 -0.22 1.66 0.85 ;
        RECT 1.4 0.5 1.66 0.85 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.5 1.09 0.85 ;
  END
END efi_nand2_min

END LIBRARY

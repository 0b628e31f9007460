VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO efi_nand2_eq
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efi_nand2_eq 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 1.56 0.58 1.92 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 1.56 1.6 1.92 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6624 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 0.5 0.58 1.38 ;
        RECT 0.32 1.18 1.09 1.34 ;
        RECT 0.83 1.18 1.09 3.28 ;
        RECT 0.83 2.4 1.09 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.32 2.4 0.58 3.28 ;
        RECT 0.32 2.4 0.58 4 ;
        RECT 1.34 2.4 1.6 3.28 ;
        RECT 1.34 2.4 1.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.34 -0.22 1.6 1.38 ;
        RECT 1.34 0.5 1.6 1.38 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.5 1.09 0.85 ;
  END
END efi_nand2_eq

END LIBRARY

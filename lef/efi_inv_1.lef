VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO efi_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efi_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1794 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.52 0.595 1.88 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.5 1.105 0.85 ;
        RECT 0.845 0.5 1.105 3.28 ;
        RECT 0.845 2.4 1.105 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.335 2.4 0.595 3.28 ;
        RECT 0.335 2.4 0.595 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.335 -0.22 0.595 0.85 ;
        RECT 0.335 0.5 0.595 0.85 ;
    END
  END VSS
END efi_inv_1

END LIBRARY

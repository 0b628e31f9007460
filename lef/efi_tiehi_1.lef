VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO efi_tiehi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efi_tiehi_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1005 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.03 1.135 1.39 ;
        RECT 0.875 1.03 1.135 3.28 ;
        RECT 0.875 2.93 1.135 3.28 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.305 2.93 0.565 3.28 ;
        RECT 0.305 2.93 0.565 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.875 -0.22 1.135 0.85 ;
        RECT 0.875 0.5 1.135 0.85 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.305 0.5 0.565 0.85 ;
      RECT 0.305 0.5 0.565 1.87 ;
      RECT 0.305 1.51 0.565 1.87 ;
  END
END efi_tiehi_1

END LIBRARY

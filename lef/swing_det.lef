# cmlgen wrote this file from cells/swing_det/swing_det.sym.toml, cells/swing_det/swing_det.cdl and tech/template.toml; make lef-commit copies it here. Do not edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO swing_det
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN swing_det 0 0 ;
  SIZE 3.36 BY 4.2 ;
  SYMMETRY X Y ;
  SITE CmlSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.38 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 1.115 1.54 1.855 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.38 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.82 1.115 2.02 1.855 ;
    END
  END N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 3.36 4.33 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 3.36 0.13 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 3.36 2.2 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 3.36 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 3.36 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.32 0.56 1.26 ;
      RECT 0.4 1.18 0.56 1.76 ;
      RECT 0.4 1.6 1.04 1.76 ;
      RECT 0.815 1.155 1.105 1.365 ;
      RECT 0.815 1.94 1.105 2.255 ;
      RECT 0.88 1.18 1.52 1.34 ;
      RECT 0.88 1.6 1.52 1.76 ;
      RECT 0.88 2.02 1.52 2.18 ;
      RECT 1.295 1.575 1.585 1.785 ;
      RECT 1.36 0.32 2 1.26 ;
      RECT 1.36 2.02 2 2.18 ;
      RECT 1.775 1.575 2.065 1.785 ;
      RECT 1.84 1.6 2.48 1.76 ;
      RECT 1.84 2.02 2.48 2.18 ;
      RECT 2.255 1.94 2.545 2.255 ;
      RECT 2.32 1.6 2.96 1.76 ;
      RECT 2.8 0.32 2.96 1.26 ;
      RECT 2.8 1.18 2.96 1.76 ;
    LAYER Metal2 ;
      RECT 0.86 1.115 1.06 1.405 ;
      RECT 0.86 1.16 1.06 1.78 ;
      RECT 0.86 1.58 1.06 2.2 ;
      RECT 0.86 2 1.06 2.62 ;
      RECT 0.86 2.42 1.06 3.04 ;
      RECT 0.86 2.84 1.06 3.46 ;
      RECT 0.86 3.215 1.06 3.505 ;
      RECT 2.3 0.695 2.5 0.985 ;
      RECT 2.3 0.74 2.5 1.36 ;
      RECT 2.3 1.16 2.5 1.78 ;
      RECT 2.3 1.58 2.5 2.2 ;
      RECT 2.3 1.955 2.5 2.245 ;
  END
END swing_det

END LIBRARY

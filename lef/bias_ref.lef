# cmlgen wrote this file from cells/bias_ref/bias_ref.sym.toml, cells/bias_ref/bias_ref.cdl and tech/template.toml; make lef-commit copies it here. Do not edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bias_ref 0 0 ;
  SIZE 6.72 BY 4.2 ;
  SYMMETRY X Y ;
  SITE CmlSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.085 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.806 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 1.085 4.9 1.825 ;
    END
  END IREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 6.72 4.33 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 6.72 0.13 ;
        RECT 3.76 -0.08 3.92 0.5 ;
        RECT 3.76 0.395 3.92 1.675 ;
        RECT 5.68 -0.08 5.84 0.5 ;
        RECT 5.68 0.395 5.84 1.675 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 6.72 2.2 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 6.72 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 6.72 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 0.815 3.2 1.105 3.515 ;
      RECT 4.655 1.155 4.945 1.365 ;
      RECT 4.72 0.395 4.88 1.675 ;
      RECT 4.72 1.18 5.36 1.34 ;
      RECT 5.135 1.94 5.425 2.255 ;
      RECT 5.2 1.18 5.36 1.76 ;
      RECT 5.2 1.6 5.36 2.18 ;
      RECT 5.2 2.02 5.84 2.18 ;
      RECT 5.615 3.23 6.045 3.49 ;
      RECT 5.68 2.02 5.84 2.6 ;
      RECT 5.68 2.44 5.84 3.02 ;
      RECT 5.68 2.86 5.84 3.44 ;
    LAYER Metal2 ;
      RECT 0.86 1.955 1.06 2.245 ;
      RECT 0.86 2 1.06 2.62 ;
      RECT 0.86 2.42 1.06 3.04 ;
      RECT 0.86 2.84 1.06 3.46 ;
      RECT 0.86 3.215 1.06 3.505 ;
  END
END bias_ref

END LIBRARY

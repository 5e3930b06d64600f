# cmlgen wrote this file from cells/cml_latch/cml_latch.sym.toml, cells/cml_latch/cml_latch.cdl and tech/template.toml; make lef-commit copies it here. Do not edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 22.56 BY 4.2 ;
  SYMMETRY X Y ;
  SITE CmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2015 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 0.32 7.3 2.245 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2015 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 0.32 7.78 2.245 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.403 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 17.18 0.32 17.38 2.245 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.403 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 17.66 0.32 17.86 2.245 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.44875 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.806 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.54 1.115 8.74 3.925 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.44875 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.806 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 9.02 1.115 9.22 3.925 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 22.56 4.33 ;
        RECT 0.6 3.02 0.86 4.2 ;
        RECT 14.02 3.02 14.28 4.2 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 22.56 0.13 ;
        RECT 14.32 -0.08 14.48 0.5 ;
        RECT 14.32 0.395 14.48 1.675 ;
        RECT 20.56 -0.08 20.72 0.5 ;
        RECT 20.56 0.395 20.72 1.675 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 22.56 2.2 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 22.56 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 22.56 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 2.32 0.395 2.48 1.675 ;
      RECT 2.32 1.6 2.48 2.18 ;
      RECT 2.32 2.02 2.48 2.6 ;
      RECT 2.32 2.44 2.48 3.02 ;
      RECT 2.32 2.86 2.48 3.44 ;
      RECT 2.32 3.28 2.96 3.44 ;
      RECT 2.8 3.28 3.44 3.44 ;
      RECT 3.28 0.34 3.92 0.5 ;
      RECT 3.28 0.395 3.44 1.675 ;
      RECT 3.28 3.28 3.92 3.44 ;
      RECT 3.695 0.315 3.985 0.525 ;
      RECT 3.76 3.28 4.4 3.44 ;
      RECT 4.24 0.395 4.4 1.675 ;
      RECT 4.24 1.6 4.4 2.18 ;
      RECT 4.24 2.02 4.4 2.6 ;
      RECT 4.24 2.44 4.4 3.02 ;
      RECT 4.24 2.86 4.4 3.44 ;
      RECT 4.24 3.28 4.88 3.44 ;
      RECT 4.72 3.28 5.36 3.44 ;
      RECT 5.135 0.315 5.425 0.525 ;
      RECT 5.2 0.395 5.36 1.675 ;
      RECT 5.2 3.28 5.84 3.44 ;
      RECT 5.615 1.94 5.905 2.255 ;
      RECT 5.68 3.28 6.32 3.44 ;
      RECT 6.095 3.12 6.385 3.465 ;
      RECT 6.16 0.395 6.32 1.675 ;
      RECT 6.16 1.6 6.32 2.18 ;
      RECT 6.16 2.02 6.32 2.6 ;
      RECT 6.16 2.44 6.32 3.02 ;
      RECT 6.16 2.86 6.32 3.44 ;
      RECT 6.16 3.28 6.8 3.44 ;
      RECT 6.575 1.94 6.865 2.255 ;
      RECT 6.64 2.02 7.28 2.18 ;
      RECT 6.64 3.28 7.28 3.44 ;
      RECT 7.055 1.995 7.345 2.205 ;
      RECT 7.12 0.395 7.76 1.675 ;
      RECT 7.12 3.28 7.76 3.44 ;
      RECT 7.535 1.995 7.825 2.205 ;
      RECT 7.6 0.34 8.24 0.5 ;
      RECT 7.6 2.02 8.24 2.18 ;
      RECT 7.6 3.28 8.24 3.44 ;
      RECT 8.015 1.94 8.305 2.255 ;
      RECT 8.015 3.255 8.305 3.465 ;
      RECT 8.08 0.34 8.72 0.5 ;
      RECT 8.495 3.12 8.785 3.465 ;
      RECT 8.56 0.34 9.2 0.5 ;
      RECT 8.56 0.76 8.72 1.7 ;
      RECT 8.56 1.6 8.72 2.18 ;
      RECT 8.56 2.02 8.72 2.6 ;
      RECT 8.56 2.44 8.72 3.02 ;
      RECT 8.56 2.86 8.72 3.44 ;
      RECT 8.56 3.28 9.2 3.44 ;
      RECT 8.975 1.94 9.265 2.255 ;
      RECT 9.04 0.34 9.68 0.5 ;
      RECT 9.04 3.28 9.68 3.44 ;
      RECT 9.455 0.735 9.745 0.945 ;
      RECT 9.52 0.34 10.16 0.5 ;
      RECT 9.52 0.76 9.68 1.7 ;
      RECT 9.52 3.28 10.16 3.44 ;
      RECT 10 0.34 10.64 0.5 ;
      RECT 10 3.28 10.64 3.44 ;
      RECT 10.48 0.34 11.12 0.5 ;
      RECT 10.48 0.76 10.64 1.7 ;
      RECT 10.48 1.6 10.64 2.18 ;
      RECT 10.48 2.02 10.64 2.6 ;
      RECT 10.48 2.44 10.64 3.02 ;
      RECT 10.48 2.86 10.64 3.44 ;
      RECT 10.48 3.28 11.12 3.44 ;
      RECT 10.96 0.34 11.6 0.5 ;
      RECT 10.96 3.28 11.6 3.44 ;
      RECT 11.375 0.735 11.665 0.945 ;
      RECT 11.44 0.34 12.08 0.5 ;
      RECT 11.44 0.76 11.6 1.7 ;
      RECT 11.44 3.28 12.08 3.44 ;
      RECT 11.92 0.34 12.56 0.5 ;
      RECT 11.92 3.28 12.56 3.44 ;
      RECT 12.4 0.34 13.04 0.5 ;
      RECT 12.4 0.76 12.56 1.7 ;
      RECT 12.4 1.6 12.56 2.18 ;
      RECT 12.4 2.02 12.56 2.6 ;
      RECT 12.4 2.44 12.56 3.02 ;
      RECT 12.4 2.86 12.56 3.44 ;
      RECT 12.815 0.315 13.105 0.525 ;
      RECT 13.36 0.34 14 0.5 ;
      RECT 13.36 0.395 13.52 1.675 ;
      RECT 13.775 0.315 14.065 0.525 ;
      RECT 13.775 1.94 14.065 2.255 ;
      RECT 15.215 0.315 15.505 0.525 ;
      RECT 15.28 0.34 15.92 0.5 ;
      RECT 15.28 0.395 15.44 1.675 ;
      RECT 15.76 0.34 16.4 0.5 ;
      RECT 16.175 1.155 16.465 1.365 ;
      RECT 16.24 0.34 16.88 0.5 ;
      RECT 16.24 0.76 16.4 1.7 ;
      RECT 16.655 1.94 16.945 2.255 ;
      RECT 16.72 0.34 17.36 0.5 ;
      RECT 16.72 2.02 17.36 2.18 ;
      RECT 17.135 1.995 17.425 2.205 ;
      RECT 17.2 0.395 17.84 1.675 ;
      RECT 17.615 1.995 17.905 2.205 ;
      RECT 17.68 0.34 18.32 0.5 ;
      RECT 17.68 2.02 18.32 2.18 ;
      RECT 18.095 1.94 18.385 2.255 ;
      RECT 18.16 0.34 18.8 0.5 ;
      RECT 18.575 1.575 18.865 1.785 ;
      RECT 18.64 0.34 19.28 0.5 ;
      RECT 18.64 0.76 18.8 1.7 ;
      RECT 19.12 0.34 19.76 0.5 ;
      RECT 19.6 0.34 20.24 0.5 ;
      RECT 19.6 0.395 19.76 1.675 ;
      RECT 20.015 0.315 20.305 0.525 ;
      RECT 20.975 1.94 21.265 2.255 ;
      RECT 21.455 0.315 21.745 0.525 ;
      RECT 21.52 0.395 21.68 1.675 ;
    LAYER Metal2 ;
      RECT 3.74 0.275 3.94 0.995 ;
      RECT 5.18 0.275 5.38 0.995 ;
      RECT 5.66 1.955 5.86 2.245 ;
      RECT 5.66 2 5.86 2.62 ;
      RECT 5.66 2.42 5.86 3.04 ;
      RECT 5.66 2.795 5.86 3.085 ;
      RECT 8.06 2.375 8.26 2.665 ;
      RECT 8.06 2.42 8.26 3.04 ;
      RECT 8.06 2.84 8.26 3.46 ;
      RECT 8.06 3.215 8.26 3.505 ;
      RECT 9.5 0.27 9.7 0.99 ;
      RECT 11.42 0.275 11.62 0.565 ;
      RECT 11.42 0.32 11.62 0.94 ;
      RECT 11.42 0.695 11.62 0.985 ;
      RECT 11.42 0.74 11.62 1.36 ;
      RECT 11.42 1.16 11.62 1.78 ;
      RECT 11.42 1.58 11.62 2.2 ;
      RECT 11.42 2 11.62 2.62 ;
      RECT 11.42 2.375 11.62 2.665 ;
      RECT 12.86 0.275 13.06 0.565 ;
      RECT 12.86 0.32 13.06 0.94 ;
      RECT 12.86 0.74 13.06 1.36 ;
      RECT 12.86 1.115 13.06 1.405 ;
      RECT 13.82 0.275 14.02 0.995 ;
      RECT 13.82 1.74 14.02 2.46 ;
      RECT 15.26 0.275 15.46 0.995 ;
      RECT 16.22 0.9 16.42 1.62 ;
      RECT 18.62 1.535 18.82 1.825 ;
      RECT 18.62 1.58 18.82 2.2 ;
      RECT 18.62 2 18.82 2.62 ;
      RECT 18.62 2.375 18.82 2.665 ;
      RECT 20.06 0.275 20.26 0.995 ;
      RECT 21.02 1.74 21.22 2.46 ;
      RECT 21.5 0.275 21.7 0.995 ;
    LAYER Metal3 ;
      RECT 3.695 0.32 3.985 0.52 ;
      RECT 3.74 0.32 4.42 0.52 ;
      RECT 4.22 0.32 4.9 0.52 ;
      RECT 4.7 0.32 5.38 0.52 ;
      RECT 5.135 0.32 5.425 0.52 ;
      RECT 5.18 0.32 5.86 0.52 ;
      RECT 5.615 2.84 5.905 3.04 ;
      RECT 5.66 0.32 6.34 0.52 ;
      RECT 5.66 2.84 6.34 3.04 ;
      RECT 6.14 0.32 6.82 0.52 ;
      RECT 6.14 2.84 6.82 3.04 ;
      RECT 6.62 0.32 7.3 0.52 ;
      RECT 6.62 2.84 7.3 3.04 ;
      RECT 7.1 0.32 7.78 0.52 ;
      RECT 7.1 2.84 7.78 3.04 ;
      RECT 7.58 0.32 8.26 0.52 ;
      RECT 7.58 2.84 8.26 3.04 ;
      RECT 8.015 2.42 8.305 2.62 ;
      RECT 8.06 0.32 8.74 0.52 ;
      RECT 8.06 2.42 8.74 2.62 ;
      RECT 8.06 2.84 8.74 3.04 ;
      RECT 8.495 2.84 8.785 3.04 ;
      RECT 8.54 0.32 9.22 0.52 ;
      RECT 8.54 2.42 9.22 2.62 ;
      RECT 8.975 2.42 9.265 2.62 ;
      RECT 9.02 0.32 9.7 0.52 ;
      RECT 9.455 0.32 9.745 0.52 ;
      RECT 9.5 0.32 10.18 0.52 ;
      RECT 9.98 0.32 10.66 0.52 ;
      RECT 10.46 0.32 11.14 0.52 ;
      RECT 10.94 0.32 11.62 0.52 ;
      RECT 11.375 0.32 11.665 0.52 ;
      RECT 11.375 2.42 11.665 2.62 ;
      RECT 11.42 2.42 12.1 2.62 ;
      RECT 11.9 2.42 12.58 2.62 ;
      RECT 12.38 2.42 13.06 2.62 ;
      RECT 12.815 1.16 13.105 1.36 ;
      RECT 12.86 1.16 13.54 1.36 ;
      RECT 12.86 2.42 13.54 2.62 ;
      RECT 13.34 1.16 14.02 1.36 ;
      RECT 13.34 2.42 14.02 2.62 ;
      RECT 13.775 0.32 14.065 0.52 ;
      RECT 13.82 0.32 14.5 0.52 ;
      RECT 13.82 1.16 14.5 1.36 ;
      RECT 13.82 2.42 14.5 2.62 ;
      RECT 14.3 0.32 14.98 0.52 ;
      RECT 14.3 1.16 14.98 1.36 ;
      RECT 14.3 2.42 14.98 2.62 ;
      RECT 14.78 0.32 15.46 0.52 ;
      RECT 14.78 1.16 15.46 1.36 ;
      RECT 14.78 2.42 15.46 2.62 ;
      RECT 15.215 0.32 15.505 0.52 ;
      RECT 15.26 1.16 15.94 1.36 ;
      RECT 15.26 2.42 15.94 2.62 ;
      RECT 15.74 1.16 16.42 1.36 ;
      RECT 15.74 2.42 16.42 2.62 ;
      RECT 16.175 1.16 16.465 1.36 ;
      RECT 16.22 2.42 16.9 2.62 ;
      RECT 16.7 2.42 17.38 2.62 ;
      RECT 17.18 2.42 17.86 2.62 ;
      RECT 17.66 2.42 18.34 2.62 ;
      RECT 18.14 2.42 18.82 2.62 ;
      RECT 18.575 2.42 18.865 2.62 ;
      RECT 20.015 0.32 20.305 0.52 ;
      RECT 20.06 0.32 20.74 0.52 ;
      RECT 20.54 0.32 21.22 0.52 ;
      RECT 21.02 0.32 21.7 0.52 ;
      RECT 21.455 0.32 21.745 0.52 ;
  END
END cml_latch

END LIBRARY

# cmlgen wrote this file from cells/cml_latch/cml_latch.sym.toml, cells/cml_latch/cml_latch.cdl and tech/template.toml; make lef-commit copies it here. Do not edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 20.64 BY 4.2 ;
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
        RECT 15.26 0.32 15.46 2.245 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.403 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 15.74 0.32 15.94 2.245 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.16225 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.403 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.54 1.115 8.74 3.925 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.16225 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.403 LAYER Metal2 ;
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
        RECT 0 4.07 20.64 4.33 ;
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
        RECT 0 -0.13 20.64 0.13 ;
        RECT 12.4 -0.08 12.56 0.5 ;
        RECT 12.4 0.395 12.56 1.675 ;
        RECT 18.64 -0.08 18.8 0.5 ;
        RECT 18.64 0.395 18.8 1.675 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 20.64 2.2 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 20.64 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 20.64 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 4.24 0.395 4.4 1.675 ;
      RECT 4.24 1.6 4.4 2.18 ;
      RECT 4.24 2.02 4.4 2.6 ;
      RECT 4.24 2.44 4.4 3.02 ;
      RECT 4.24 2.86 4.4 3.44 ;
      RECT 4.24 3.28 4.88 3.44 ;
      RECT 4.72 3.28 5.36 3.44 ;
      RECT 5.2 0.34 5.84 0.5 ;
      RECT 5.2 0.395 5.36 1.675 ;
      RECT 5.2 3.28 5.84 3.44 ;
      RECT 5.615 0.315 5.905 0.525 ;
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
      RECT 9.52 1.6 10.16 1.76 ;
      RECT 9.52 3.28 10.16 3.44 ;
      RECT 9.935 1.575 10.225 1.785 ;
      RECT 10 0.34 10.64 0.5 ;
      RECT 10 3.28 10.64 3.44 ;
      RECT 10.48 0.34 11.12 0.5 ;
      RECT 10.48 0.76 10.64 1.7 ;
      RECT 10.48 1.6 10.64 2.18 ;
      RECT 10.48 2.02 10.64 2.6 ;
      RECT 10.48 2.44 10.64 3.02 ;
      RECT 10.48 2.86 10.64 3.44 ;
      RECT 10.895 0.315 11.185 0.525 ;
      RECT 11.44 0.34 12.08 0.5 ;
      RECT 11.44 0.395 11.6 1.675 ;
      RECT 11.855 0.315 12.145 0.525 ;
      RECT 11.855 1.94 12.145 2.255 ;
      RECT 13.295 0.315 13.585 0.525 ;
      RECT 13.36 0.34 14 0.5 ;
      RECT 13.36 0.395 13.52 1.675 ;
      RECT 13.84 0.34 14.48 0.5 ;
      RECT 14.255 1.155 14.545 1.365 ;
      RECT 14.32 0.34 14.96 0.5 ;
      RECT 14.32 0.76 14.48 1.7 ;
      RECT 14.735 1.94 15.025 2.255 ;
      RECT 14.8 0.34 15.44 0.5 ;
      RECT 14.8 2.02 15.44 2.18 ;
      RECT 15.215 1.995 15.505 2.205 ;
      RECT 15.28 0.395 15.92 1.675 ;
      RECT 15.695 1.995 15.985 2.205 ;
      RECT 15.76 0.34 16.4 0.5 ;
      RECT 15.76 2.02 16.4 2.18 ;
      RECT 16.175 1.94 16.465 2.255 ;
      RECT 16.24 0.34 16.88 0.5 ;
      RECT 16.655 1.575 16.945 1.785 ;
      RECT 16.72 0.34 17.36 0.5 ;
      RECT 16.72 0.76 16.88 1.7 ;
      RECT 17.2 0.34 17.84 0.5 ;
      RECT 17.68 0.34 18.32 0.5 ;
      RECT 17.68 0.395 17.84 1.675 ;
      RECT 18.095 0.315 18.385 0.525 ;
      RECT 19.055 1.94 19.345 2.255 ;
      RECT 19.535 0.315 19.825 0.525 ;
      RECT 19.6 0.395 19.76 1.675 ;
    LAYER Metal2 ;
      RECT 5.66 0.275 5.86 0.995 ;
      RECT 5.66 1.955 5.86 2.245 ;
      RECT 5.66 2 5.86 2.62 ;
      RECT 5.66 2.42 5.86 3.04 ;
      RECT 5.66 2.795 5.86 3.085 ;
      RECT 8.06 2.375 8.26 2.665 ;
      RECT 8.06 2.42 8.26 3.04 ;
      RECT 8.06 2.84 8.26 3.46 ;
      RECT 8.06 3.215 8.26 3.505 ;
      RECT 9.5 0.27 9.7 0.99 ;
      RECT 9.98 1.535 10.18 1.825 ;
      RECT 9.98 1.58 10.18 2.2 ;
      RECT 9.98 2 10.18 2.62 ;
      RECT 9.98 2.375 10.18 2.665 ;
      RECT 10.94 0.275 11.14 0.565 ;
      RECT 10.94 0.32 11.14 0.94 ;
      RECT 10.94 0.74 11.14 1.36 ;
      RECT 10.94 1.115 11.14 1.405 ;
      RECT 11.9 0.275 12.1 0.995 ;
      RECT 11.9 1.74 12.1 2.46 ;
      RECT 13.34 0.275 13.54 0.995 ;
      RECT 14.3 0.9 14.5 1.62 ;
      RECT 16.7 1.535 16.9 1.825 ;
      RECT 16.7 1.58 16.9 2.2 ;
      RECT 16.7 2 16.9 2.62 ;
      RECT 16.7 2.375 16.9 2.665 ;
      RECT 18.14 0.275 18.34 0.995 ;
      RECT 19.1 1.74 19.3 2.46 ;
      RECT 19.58 0.275 19.78 0.995 ;
    LAYER Metal3 ;
      RECT 5.615 0.32 5.905 0.52 ;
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
      RECT 9.935 2.42 10.225 2.62 ;
      RECT 9.98 2.42 10.66 2.62 ;
      RECT 10.46 2.42 11.14 2.62 ;
      RECT 10.895 1.16 11.185 1.36 ;
      RECT 10.94 1.16 11.62 1.36 ;
      RECT 10.94 2.42 11.62 2.62 ;
      RECT 11.42 1.16 12.1 1.36 ;
      RECT 11.42 2.42 12.1 2.62 ;
      RECT 11.855 0.32 12.145 0.52 ;
      RECT 11.9 0.32 12.58 0.52 ;
      RECT 11.9 1.16 12.58 1.36 ;
      RECT 11.9 2.42 12.58 2.62 ;
      RECT 12.38 0.32 13.06 0.52 ;
      RECT 12.38 1.16 13.06 1.36 ;
      RECT 12.38 2.42 13.06 2.62 ;
      RECT 12.86 0.32 13.54 0.52 ;
      RECT 12.86 1.16 13.54 1.36 ;
      RECT 12.86 2.42 13.54 2.62 ;
      RECT 13.295 0.32 13.585 0.52 ;
      RECT 13.34 1.16 14.02 1.36 ;
      RECT 13.34 2.42 14.02 2.62 ;
      RECT 13.82 1.16 14.5 1.36 ;
      RECT 13.82 2.42 14.5 2.62 ;
      RECT 14.255 1.16 14.545 1.36 ;
      RECT 14.3 2.42 14.98 2.62 ;
      RECT 14.78 2.42 15.46 2.62 ;
      RECT 15.26 2.42 15.94 2.62 ;
      RECT 15.74 2.42 16.42 2.62 ;
      RECT 16.22 2.42 16.9 2.62 ;
      RECT 16.655 2.42 16.945 2.62 ;
      RECT 18.095 0.32 18.385 0.52 ;
      RECT 18.14 0.32 18.82 0.52 ;
      RECT 18.62 0.32 19.3 0.52 ;
      RECT 19.1 0.32 19.78 0.52 ;
      RECT 19.535 0.32 19.825 0.52 ;
  END
END cml_latch

END LIBRARY

# cmlgen wrote this file from cells/det_load/det_load.sym.toml, cells/det_load/det_load.cdl and tech/template.toml; make lef-commit copies it here. Do not edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO det_load
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN det_load 0 0 ;
  SIZE 29.76 BY 4.2 ;
  SYMMETRY X Y ;
  SITE CmlSite ;
  PIN FLAG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5325 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 19.58 0.695 19.78 0.985 ;
        RECT 19.58 0.74 19.78 1.36 ;
        RECT 19.58 1.16 19.78 3.085 ;
    END
  END FLAG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 29.76 4.33 ;
        RECT 0.88 3.16 1.04 3.725 ;
        RECT 0.88 3.28 1.04 3.86 ;
        RECT 0.88 3.7 1.04 4.28 ;
        RECT 4.72 3.16 4.88 3.725 ;
        RECT 4.72 3.28 4.88 3.86 ;
        RECT 4.72 3.7 4.88 4.28 ;
        RECT 8.56 3.16 8.72 3.725 ;
        RECT 8.56 3.28 8.72 3.86 ;
        RECT 8.56 3.7 8.72 4.28 ;
        RECT 12.4 3.16 12.56 3.725 ;
        RECT 12.4 3.28 12.56 3.86 ;
        RECT 12.4 3.7 12.56 4.28 ;
        RECT 16.24 3.025 16.4 3.625 ;
        RECT 16.24 3.28 16.4 3.86 ;
        RECT 16.24 3.7 16.4 4.28 ;
        RECT 18.16 3.025 18.32 3.625 ;
        RECT 18.16 3.28 18.32 3.86 ;
        RECT 18.16 3.7 18.32 4.28 ;
        RECT 20.08 3.025 20.24 3.625 ;
        RECT 20.08 3.28 20.24 3.86 ;
        RECT 20.08 3.7 20.24 4.28 ;
        RECT 22 3.025 22.16 3.625 ;
        RECT 22 3.28 22.16 3.86 ;
        RECT 22 3.7 22.16 4.28 ;
        RECT 23.92 3.025 24.08 3.625 ;
        RECT 23.92 3.28 24.08 3.86 ;
        RECT 23.92 3.7 24.08 4.28 ;
        RECT 25.84 3.025 26 3.625 ;
        RECT 25.84 3.28 26 3.86 ;
        RECT 25.84 3.7 26 4.28 ;
        RECT 27.76 3.025 27.92 3.625 ;
        RECT 27.76 3.28 27.92 3.86 ;
        RECT 27.76 3.7 27.92 4.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 29.76 0.13 ;
        RECT 0.4 -0.08 0.56 0.5 ;
        RECT 0.4 0.395 0.56 1.675 ;
        RECT 1.36 -0.08 1.52 0.5 ;
        RECT 1.36 0.395 1.52 1.675 ;
        RECT 2.32 -0.08 2.48 0.5 ;
        RECT 2.32 0.395 2.48 1.675 ;
        RECT 2.32 1.18 2.96 1.34 ;
        RECT 2.8 1.18 3.44 1.34 ;
        RECT 3.215 2.435 3.505 2.75 ;
        RECT 3.28 1.18 3.44 1.76 ;
        RECT 3.28 1.6 3.44 2.18 ;
        RECT 3.28 2.02 3.44 2.6 ;
        RECT 7.12 -0.08 7.28 0.5 ;
        RECT 7.12 0.31 7.28 0.875 ;
        RECT 16.72 -0.08 16.88 0.5 ;
        RECT 16.72 0.31 16.88 0.875 ;
        RECT 18.64 -0.08 18.8 0.5 ;
        RECT 18.64 0.31 18.8 0.875 ;
        RECT 20.56 -0.08 20.72 0.5 ;
        RECT 20.56 0.31 20.72 0.875 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 29.76 2.2 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 29.76 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 29.55 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.94 1.105 2.255 ;
      RECT 0.88 2.02 1.52 2.18 ;
      RECT 1.295 2.435 1.585 2.75 ;
      RECT 1.295 3.255 1.585 3.465 ;
      RECT 1.36 2.02 1.52 2.6 ;
      RECT 1.36 2.44 1.52 3.02 ;
      RECT 1.36 2.86 1.52 3.44 ;
      RECT 1.36 3.28 2 3.44 ;
      RECT 1.84 3.16 2 3.725 ;
      RECT 1.84 3.28 2.48 3.44 ;
      RECT 2.32 3.28 2.96 3.44 ;
      RECT 2.8 3.16 2.96 3.725 ;
      RECT 3.28 0.31 3.44 0.875 ;
      RECT 3.28 0.76 3.92 0.92 ;
      RECT 3.695 1.94 3.985 2.255 ;
      RECT 3.76 0.76 4.4 0.92 ;
      RECT 4.24 0.76 4.88 0.92 ;
      RECT 4.72 0.76 5.36 0.92 ;
      RECT 5.2 0.76 5.84 0.92 ;
      RECT 5.68 0.76 6.32 0.92 ;
      RECT 5.68 3.16 5.84 3.725 ;
      RECT 5.68 3.28 6.32 3.44 ;
      RECT 6.095 3.255 6.385 3.465 ;
      RECT 6.16 0.76 6.8 0.92 ;
      RECT 6.575 1.94 6.865 2.255 ;
      RECT 6.64 0.76 6.8 1.34 ;
      RECT 6.64 1.18 7.28 1.34 ;
      RECT 6.64 3.16 6.8 3.725 ;
      RECT 6.64 3.28 7.28 3.44 ;
      RECT 7.12 1.18 7.76 1.34 ;
      RECT 7.12 2.44 7.28 3.02 ;
      RECT 7.12 2.44 7.76 2.6 ;
      RECT 7.12 2.86 7.28 3.44 ;
      RECT 7.535 3.255 7.825 3.465 ;
      RECT 7.6 1.18 8.24 1.34 ;
      RECT 7.6 2.44 8.24 2.6 ;
      RECT 7.6 3.16 7.76 3.725 ;
      RECT 8.08 1.18 8.72 1.34 ;
      RECT 8.08 2.44 8.72 2.6 ;
      RECT 8.56 1.18 9.2 1.34 ;
      RECT 8.56 2.44 9.2 2.6 ;
      RECT 9.04 1.18 9.68 1.34 ;
      RECT 9.04 2.44 9.68 2.6 ;
      RECT 9.455 3.255 9.745 3.465 ;
      RECT 9.52 1.18 10.16 1.34 ;
      RECT 9.52 2.44 10.16 2.6 ;
      RECT 9.52 3.16 9.68 3.725 ;
      RECT 10 1.18 10.64 1.34 ;
      RECT 10 2.44 10.64 2.6 ;
      RECT 10.48 1.18 11.12 1.34 ;
      RECT 10.48 2.44 10.64 3.02 ;
      RECT 10.48 2.44 11.12 2.6 ;
      RECT 10.48 2.86 10.64 3.44 ;
      RECT 10.48 3.16 10.64 3.725 ;
      RECT 10.96 0.31 11.12 0.875 ;
      RECT 10.96 0.34 11.6 0.5 ;
      RECT 10.96 1.18 11.6 1.34 ;
      RECT 10.96 2.44 11.6 2.6 ;
      RECT 11.375 3.255 11.665 3.465 ;
      RECT 11.44 0.34 12.08 0.5 ;
      RECT 11.44 1.18 12.08 1.34 ;
      RECT 11.44 2.44 12.08 2.6 ;
      RECT 11.44 3.16 11.6 3.725 ;
      RECT 11.855 2.415 12.145 2.625 ;
      RECT 11.92 0.31 12.08 0.875 ;
      RECT 11.92 1.18 12.56 1.34 ;
      RECT 12.335 1.94 12.625 2.255 ;
      RECT 12.4 1.18 13.04 1.34 ;
      RECT 12.4 2.02 13.04 2.18 ;
      RECT 12.815 0.735 13.105 0.945 ;
      RECT 12.88 0.31 13.04 0.875 ;
      RECT 12.88 1.18 13.52 1.34 ;
      RECT 12.88 2.02 13.52 2.18 ;
      RECT 13.295 2.415 13.585 2.625 ;
      RECT 13.36 1.18 14 1.34 ;
      RECT 13.36 2.02 13.52 2.6 ;
      RECT 13.36 2.44 13.52 3.02 ;
      RECT 13.36 2.86 13.52 3.44 ;
      RECT 13.36 3.01 13.52 3.575 ;
      RECT 13.775 2.435 14.065 2.75 ;
      RECT 13.84 1.18 14 1.76 ;
      RECT 13.84 1.18 14.48 1.34 ;
      RECT 13.84 1.6 14 2.18 ;
      RECT 13.84 2.02 14 2.6 ;
      RECT 14.255 3.255 14.545 3.465 ;
      RECT 14.32 1.18 14.96 1.34 ;
      RECT 14.32 3.01 14.48 3.575 ;
      RECT 14.735 2.415 15.025 2.625 ;
      RECT 14.735 2.435 15.025 2.75 ;
      RECT 14.8 1.18 15.44 1.34 ;
      RECT 15.215 1.94 15.505 2.255 ;
      RECT 15.28 1.18 15.92 1.34 ;
      RECT 15.28 3.01 15.44 3.575 ;
      RECT 15.28 3.28 15.92 3.44 ;
      RECT 15.695 3.255 15.985 3.465 ;
      RECT 15.76 1.18 16.4 1.34 ;
      RECT 16.175 1.94 16.465 2.255 ;
      RECT 16.24 1.18 16.88 1.34 ;
      RECT 16.655 2.415 16.945 2.625 ;
      RECT 16.655 2.435 16.945 2.75 ;
      RECT 16.72 1.18 17.36 1.34 ;
      RECT 17.135 1.94 17.425 2.255 ;
      RECT 17.2 1.18 17.36 1.76 ;
      RECT 17.2 1.6 17.36 2.18 ;
      RECT 17.2 2.02 17.36 2.6 ;
      RECT 17.2 2.44 17.36 3.02 ;
      RECT 17.2 2.44 17.84 2.6 ;
      RECT 17.2 2.86 17.36 3.44 ;
      RECT 17.2 3.025 17.36 3.625 ;
      RECT 17.615 0.735 17.905 0.945 ;
      RECT 17.68 0.31 17.84 0.875 ;
      RECT 17.68 0.76 18.32 0.92 ;
      RECT 17.68 2.44 18.32 2.6 ;
      RECT 18.16 0.76 18.32 1.34 ;
      RECT 18.16 1.18 18.8 1.34 ;
      RECT 18.16 2.44 18.8 2.6 ;
      RECT 18.64 1.18 19.28 1.34 ;
      RECT 18.64 2.44 18.8 3.02 ;
      RECT 18.64 2.86 19.28 3.02 ;
      RECT 19.055 1.94 19.345 2.255 ;
      RECT 19.12 1.18 19.76 1.34 ;
      RECT 19.12 2.86 19.28 3.44 ;
      RECT 19.12 3.025 19.28 3.625 ;
      RECT 19.535 0.735 19.825 0.945 ;
      RECT 19.6 0.31 19.76 0.875 ;
      RECT 19.6 1.18 20.24 1.34 ;
      RECT 20.015 1.94 20.305 2.255 ;
      RECT 20.08 1.18 20.24 1.76 ;
      RECT 20.08 1.6 20.24 2.18 ;
      RECT 20.975 1.94 21.265 2.255 ;
      RECT 21.04 3.025 21.2 3.625 ;
      RECT 21.04 3.28 21.68 3.44 ;
      RECT 21.52 2.44 21.68 3.02 ;
      RECT 21.52 2.44 22.16 2.6 ;
      RECT 21.52 2.86 21.68 3.44 ;
      RECT 22 2.44 22.64 2.6 ;
      RECT 22.48 2.44 23.12 2.6 ;
      RECT 22.895 3.255 23.185 3.465 ;
      RECT 22.96 2.44 23.6 2.6 ;
      RECT 22.96 3.025 23.12 3.625 ;
      RECT 23.375 2.435 23.665 2.75 ;
      RECT 23.44 1.18 23.6 1.76 ;
      RECT 23.44 1.18 24.08 1.34 ;
      RECT 23.44 1.6 23.6 2.18 ;
      RECT 23.44 2.02 23.6 2.6 ;
      RECT 23.855 1.94 24.145 2.255 ;
      RECT 23.92 1.18 24.56 1.34 ;
      RECT 24.4 0.31 24.56 0.875 ;
      RECT 24.4 0.34 25.04 0.5 ;
      RECT 24.4 1.18 25.04 1.34 ;
      RECT 24.815 0.315 25.105 0.525 ;
      RECT 24.815 3.255 25.105 3.465 ;
      RECT 24.88 1.18 25.52 1.34 ;
      RECT 24.88 3.025 25.04 3.625 ;
      RECT 25.36 0.32 25.52 1.26 ;
      RECT 25.36 1.18 26 1.34 ;
      RECT 25.775 1.94 26.065 2.255 ;
      RECT 25.84 1.18 26.48 1.34 ;
      RECT 26.32 1.18 26.96 1.34 ;
      RECT 26.8 1.18 26.96 1.76 ;
      RECT 26.8 1.6 26.96 2.18 ;
      RECT 26.8 2.02 26.96 2.6 ;
      RECT 26.8 2.44 26.96 3.02 ;
      RECT 26.8 2.86 26.96 3.44 ;
      RECT 26.8 3.025 26.96 3.625 ;
      RECT 27.215 0.315 27.505 0.525 ;
      RECT 27.28 0.32 27.44 1.26 ;
      RECT 27.695 1.94 27.985 2.255 ;
      RECT 29.135 1.155 29.425 1.365 ;
      RECT 29.2 0.32 29.36 1.26 ;
    LAYER Metal2 ;
      RECT 1.34 3 1.54 3.72 ;
      RECT 3.74 0.695 3.94 0.985 ;
      RECT 3.74 0.74 3.94 1.36 ;
      RECT 3.74 1.16 3.94 1.78 ;
      RECT 3.74 1.58 3.94 2.2 ;
      RECT 3.74 1.955 3.94 2.245 ;
      RECT 6.14 2.79 6.34 3.51 ;
      RECT 6.62 1.74 6.82 2.46 ;
      RECT 7.58 2.79 7.78 3.51 ;
      RECT 9.5 2.79 9.7 3.51 ;
      RECT 11.42 2.79 11.62 3.51 ;
      RECT 11.9 1.115 12.1 1.405 ;
      RECT 11.9 1.16 12.1 1.78 ;
      RECT 11.9 1.58 12.1 2.2 ;
      RECT 11.9 2 12.1 2.62 ;
      RECT 11.9 2.375 12.1 2.665 ;
      RECT 12.86 0.69 13.06 1.41 ;
      RECT 13.34 2.16 13.54 2.88 ;
      RECT 14.3 0.695 14.5 0.985 ;
      RECT 14.3 0.74 14.5 1.36 ;
      RECT 14.3 1.16 14.5 1.78 ;
      RECT 14.3 1.58 14.5 2.2 ;
      RECT 14.3 2 14.5 2.62 ;
      RECT 14.3 2.42 14.5 3.04 ;
      RECT 14.3 2.84 14.5 3.46 ;
      RECT 14.3 3.215 14.5 3.505 ;
      RECT 14.78 2.16 14.98 2.88 ;
      RECT 15.26 1.74 15.46 2.46 ;
      RECT 15.74 2.79 15.94 3.51 ;
      RECT 16.22 0.695 16.42 0.985 ;
      RECT 16.22 0.74 16.42 1.36 ;
      RECT 16.22 1.16 16.42 1.78 ;
      RECT 16.22 1.58 16.42 2.2 ;
      RECT 16.22 1.955 16.42 2.245 ;
      RECT 16.7 2.375 16.9 2.665 ;
      RECT 16.7 2.42 16.9 3.04 ;
      RECT 16.7 2.84 16.9 3.46 ;
      RECT 16.7 3.26 16.9 3.88 ;
      RECT 16.7 3.635 16.9 3.925 ;
      RECT 17.66 0.695 17.86 0.985 ;
      RECT 17.66 0.74 17.86 1.36 ;
      RECT 17.66 1.16 17.86 1.78 ;
      RECT 17.66 1.58 17.86 2.2 ;
      RECT 17.66 2 17.86 2.62 ;
      RECT 17.66 2.375 17.86 2.665 ;
      RECT 19.1 1.74 19.3 2.46 ;
      RECT 21.02 1.74 21.22 2.46 ;
      RECT 22.94 3.21 23.14 3.93 ;
      RECT 23.9 0.695 24.1 0.985 ;
      RECT 23.9 0.74 24.1 1.36 ;
      RECT 23.9 1.16 24.1 1.78 ;
      RECT 23.9 1.58 24.1 2.2 ;
      RECT 23.9 1.955 24.1 2.245 ;
      RECT 24.86 0.275 25.06 0.995 ;
      RECT 24.86 3.21 25.06 3.93 ;
      RECT 25.82 1.955 26.02 2.245 ;
      RECT 25.82 2 26.02 2.62 ;
      RECT 25.82 2.42 26.02 3.04 ;
      RECT 25.82 2.84 26.02 3.46 ;
      RECT 25.82 3.215 26.02 3.505 ;
      RECT 27.26 0.275 27.46 0.995 ;
      RECT 27.74 1.115 27.94 1.405 ;
      RECT 27.74 1.16 27.94 1.78 ;
      RECT 27.74 1.58 27.94 2.2 ;
      RECT 27.74 1.955 27.94 2.245 ;
      RECT 29.18 1.115 29.38 1.405 ;
      RECT 29.18 1.16 29.38 1.78 ;
      RECT 29.18 1.58 29.38 2.2 ;
      RECT 29.18 2 29.38 2.62 ;
      RECT 29.18 2.42 29.38 3.04 ;
      RECT 29.18 2.84 29.38 3.46 ;
      RECT 29.18 3.26 29.38 3.88 ;
      RECT 29.18 3.635 29.38 3.925 ;
    LAYER Metal3 ;
      RECT 6.095 2.84 6.385 3.04 ;
      RECT 6.14 2.84 6.82 3.04 ;
      RECT 6.62 2.84 7.3 3.04 ;
      RECT 7.1 2.84 7.78 3.04 ;
      RECT 7.535 2.84 7.825 3.04 ;
      RECT 7.58 2.84 8.26 3.04 ;
      RECT 8.06 2.84 8.74 3.04 ;
      RECT 8.54 2.84 9.22 3.04 ;
      RECT 9.02 2.84 9.7 3.04 ;
      RECT 9.455 2.84 9.745 3.04 ;
      RECT 9.5 2.84 10.18 3.04 ;
      RECT 9.98 2.84 10.66 3.04 ;
      RECT 10.46 2.84 11.14 3.04 ;
      RECT 10.94 2.84 11.62 3.04 ;
      RECT 11.375 2.84 11.665 3.04 ;
      RECT 11.855 1.16 12.145 1.36 ;
      RECT 11.9 1.16 12.58 1.36 ;
      RECT 12.38 1.16 13.06 1.36 ;
      RECT 12.815 1.16 13.105 1.36 ;
      RECT 12.86 1.16 13.54 1.36 ;
      RECT 13.295 2.42 13.585 2.62 ;
      RECT 13.34 1.16 14.02 1.36 ;
      RECT 13.34 2.42 14.02 2.62 ;
      RECT 13.82 1.16 14.5 1.36 ;
      RECT 13.82 2.42 14.5 2.62 ;
      RECT 14.3 1.16 14.98 1.36 ;
      RECT 14.3 2.42 14.98 2.62 ;
      RECT 14.735 2.42 15.025 2.62 ;
      RECT 14.78 1.16 15.46 1.36 ;
      RECT 14.78 2.42 15.46 2.62 ;
      RECT 15.26 1.16 15.94 1.36 ;
      RECT 15.26 2.42 15.94 2.62 ;
      RECT 15.695 2.84 15.985 3.04 ;
      RECT 15.74 1.16 16.42 1.36 ;
      RECT 15.74 2.42 16.42 2.62 ;
      RECT 15.74 2.84 16.42 3.04 ;
      RECT 16.22 1.16 16.9 1.36 ;
      RECT 16.22 2.42 16.9 2.62 ;
      RECT 16.22 2.84 16.9 3.04 ;
      RECT 16.655 3.68 16.945 3.88 ;
      RECT 16.7 1.16 17.38 1.36 ;
      RECT 16.7 2.42 17.38 2.62 ;
      RECT 16.7 2.84 17.38 3.04 ;
      RECT 16.7 3.68 17.38 3.88 ;
      RECT 17.18 1.16 17.86 1.36 ;
      RECT 17.18 2.42 17.86 2.62 ;
      RECT 17.18 2.84 17.86 3.04 ;
      RECT 17.18 3.68 17.86 3.88 ;
      RECT 17.615 2.42 17.905 2.62 ;
      RECT 17.66 1.16 18.34 1.36 ;
      RECT 17.66 2.84 18.34 3.04 ;
      RECT 17.66 3.68 18.34 3.88 ;
      RECT 18.14 1.16 18.82 1.36 ;
      RECT 18.14 2.84 18.82 3.04 ;
      RECT 18.14 3.68 18.82 3.88 ;
      RECT 18.62 1.16 19.3 1.36 ;
      RECT 18.62 2.84 19.3 3.04 ;
      RECT 18.62 3.68 19.3 3.88 ;
      RECT 19.1 1.16 19.78 1.36 ;
      RECT 19.1 2.84 19.78 3.04 ;
      RECT 19.1 3.68 19.78 3.88 ;
      RECT 19.535 2.84 19.825 3.04 ;
      RECT 19.58 1.16 20.26 1.36 ;
      RECT 19.58 3.68 20.26 3.88 ;
      RECT 20.06 1.16 20.74 1.36 ;
      RECT 20.06 3.68 20.74 3.88 ;
      RECT 20.54 1.16 21.22 1.36 ;
      RECT 20.54 3.68 21.22 3.88 ;
      RECT 21.02 1.16 21.7 1.36 ;
      RECT 21.02 3.68 21.7 3.88 ;
      RECT 21.5 1.16 22.18 1.36 ;
      RECT 21.5 3.68 22.18 3.88 ;
      RECT 21.98 1.16 22.66 1.36 ;
      RECT 21.98 3.68 22.66 3.88 ;
      RECT 22.46 1.16 23.14 1.36 ;
      RECT 22.46 3.68 23.14 3.88 ;
      RECT 22.895 3.68 23.185 3.88 ;
      RECT 22.94 1.16 23.62 1.36 ;
      RECT 22.94 3.68 23.62 3.88 ;
      RECT 23.42 1.16 24.1 1.36 ;
      RECT 23.42 3.68 24.1 3.88 ;
      RECT 23.9 1.16 24.58 1.36 ;
      RECT 23.9 3.68 24.58 3.88 ;
      RECT 24.38 1.16 25.06 1.36 ;
      RECT 24.38 3.68 25.06 3.88 ;
      RECT 24.815 0.32 25.105 0.52 ;
      RECT 24.815 3.68 25.105 3.88 ;
      RECT 24.86 0.32 25.54 0.52 ;
      RECT 24.86 1.16 25.54 1.36 ;
      RECT 24.86 3.68 25.54 3.88 ;
      RECT 25.34 0.32 26.02 0.52 ;
      RECT 25.34 1.16 26.02 1.36 ;
      RECT 25.34 3.68 26.02 3.88 ;
      RECT 25.82 0.32 26.5 0.52 ;
      RECT 25.82 1.16 26.5 1.36 ;
      RECT 25.82 3.68 26.5 3.88 ;
      RECT 26.3 0.32 26.98 0.52 ;
      RECT 26.3 1.16 26.98 1.36 ;
      RECT 26.3 3.68 26.98 3.88 ;
      RECT 26.78 0.32 27.46 0.52 ;
      RECT 26.78 1.16 27.46 1.36 ;
      RECT 26.78 3.68 27.46 3.88 ;
      RECT 27.215 0.32 27.505 0.52 ;
      RECT 27.26 1.16 27.94 1.36 ;
      RECT 27.26 3.68 27.94 3.88 ;
      RECT 27.695 1.16 27.985 1.36 ;
      RECT 27.74 3.68 28.42 3.88 ;
      RECT 28.22 3.68 28.9 3.88 ;
      RECT 28.7 3.68 29.38 3.88 ;
      RECT 29.135 3.68 29.425 3.88 ;
  END
END det_load

END LIBRARY

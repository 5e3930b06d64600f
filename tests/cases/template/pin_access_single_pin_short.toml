what = """\
The single pin IREF 5 nm shorter at the top (to y 3.080): the Via2 on track 7 loses its endcap, one \
access point is left, and no pair rule stands in for the count."""
expect = ["pin-access:count"]
says = ["PIN IREF is reachable from Metal3 at 1 point, needs 2: (1.440, 2.520) track 6"]

[[lef]]
name = "tpl_lef.lef"
text = """
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tpl_lef
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tpl_lef 0 0 ;
  SIZE 1.92 BY 4.20 ;
  SYMMETRY Y ;
  SITE CmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.115 0.58 1.825 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 1.115 1.06 1.825 ;
    END
  END A_N
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.085 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.806 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 2.375 1.54 3.08 ;
    END
  END IREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 1.92 4.33 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 1.92 0.13 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.00 1.92 2.20 ;
    END
  END VBN
  PIN VTEST
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 1.92 0.94 ;
    END
  END VTEST
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 1.92 3.46 ;
    END
  END VDET
END tpl_lef
END LIBRARY
"""

[[lef]]
name = "cml_site.lef"
text = """
VERSION 5.8 ;
SITE CmlSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.20 ;
END CmlSite
END LIBRARY
"""

[cells.tpl_lef]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

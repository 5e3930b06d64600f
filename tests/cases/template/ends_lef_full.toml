what = """\
A cell that ends VDET, its GDS rail stopping Metal3's spacing short of the right edge, but its
LEF's VDET pin running to the right edge."""
expect = ["lef-ends:VDET:stop"]
says = ["runs from x = 0 to 1.920 and reaches 1.920; the GDS rail stops at 1.710"]

[[sym]]
name = "tpl_ends.sym.toml"
text = """
cell = "tpl_ends"
ends = ["VDET"]
"""

[[lef]]
name = "tpl_ends.lef"
text = """
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tpl_ends
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tpl_ends 0 0 ;
  SIZE 1.92 BY 4.20 ;
  SYMMETRY Y ;
  SITE CmlSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.07 1.92 4.33 ;
    END
  END VDD
  PIN VDET
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 1.92 3.46 ;
    END
  END VDET
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.94 1.105 2.255 ;
  END
END tpl_ends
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

[cells.tpl_ends]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8, x = [0.0, 1.71] },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

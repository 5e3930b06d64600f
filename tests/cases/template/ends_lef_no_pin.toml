what = """\
A cell that ends VDET, with no VDET pin in its LEF."""
expect = ["lef-ends:VDET:left"]
says = ["PIN VDET: no RECT on Metal3"]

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

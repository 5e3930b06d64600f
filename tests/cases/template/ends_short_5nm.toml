what = """\
A cell that ends VDET, its rail stopping 0.215 um from the right edge: 5 nm short of where the
template says it stops (Metal3's spacing)."""
expect = ["rail:VDET:end-short"]
says = ["stops at x 1.705, 0.215 um from the right edge"]

[[sym]]
name = "tpl_ends.sym.toml"
text = """
cell = "tpl_ends"
ends = ["VDET"]
"""

[cells.tpl_ends]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8, x = [0.0, 1.705] },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

what = """\
A cml_buf-like cell whose symbolic cell lists no ends, with the VDET rail of one that ends it:
0.21 um short of the right edge. Every cell but one that ends VDET needs it full width."""
expect = ["rail:VDET:missing"]

[[sym]]
name = "tpl_buf.sym.toml"
text = """
cell = "tpl_buf"
"""

[cells.tpl_buf]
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

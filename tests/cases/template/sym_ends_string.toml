what = """\
A symbolic cell whose ends is one name, not a list."""
expect = ["sym:key"]

[[sym]]
name = "tpl_ends.sym.toml"
text = """
cell = "tpl_ends"
ends = "VDET"
"""

[cells.tpl_ends]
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

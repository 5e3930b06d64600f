what = """\
Two symbolic cells of one cell, the second ending VDET."""
expect = ["sym:twice"]

[[sym]]
name = "tpl_clean.sym.toml"
text = """
cell = "tpl_clean"
"""

[[sym]]
name = "tpl_clean_2.sym.toml"
text = """
cell = "tpl_clean"
ends = ["VDET"]
"""

[cells.tpl_clean]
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

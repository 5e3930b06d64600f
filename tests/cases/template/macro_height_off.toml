what = """\
A macro 4.205 um tall: not a whole number of rows."""
expect = ["height:macro"]

[run]
macro = true

[cells.tpl_row_tall]
steps = 4
grow = [0.000, 0.005]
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

[macro]
name = "tpl_macro_tall"
rows = ["tpl_row_tall"]

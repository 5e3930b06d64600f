what = """\
A template whose NWell line is 4.30 um, 0.10 um above a cell's top. A macro of three rows: the top \
row is unflipped (VDD on the macro's top), and its NWell reaches 0.10 um past the macro's top, up \
to its line: it passes."""
expect = []

[run]
macro = true
template_set = { "well.nwell_top_um" = 4.30 }

[cells.tpl_row]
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

[cells.tpl_row_well]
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
boxes = [ { layer = "NWell.drawing", box = [0.0, 2.31, 1.92, 4.30] } ]

[macro]
name = "tpl_macro_well3"
rows = ["tpl_row", "tpl_row", "tpl_row_well"]

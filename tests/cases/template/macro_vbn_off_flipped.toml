what = """\
A macro of two rows, the second (flipped) row built from a cell whose VBN is on track 4, so it \
lies on track 6 of the flipped row."""
expect = ["rail:VBN:missing"]

[run]
macro = true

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

[cells.tpl_row_t4]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 4 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 4, landing = [0.290, 0.315] },
]

[macro]
name = "tpl_macro_bad"
rows = ["tpl_row", "tpl_row_t4"]

what = """\
A macro of two rows: the top row is flipped, so VSS lies on the top edge. The top row's cell has a \
Via1 on VSS with its Metal2 pad reaching 0.135 um below the cell, 0.135 um past the macro's top, \
one grid step past the rail's half width."""
expect = ["outside:top"]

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

[cells.tpl_row_pad]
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
boxes = [ { layer = "Via1.drawing", box = [0.865, -0.095, 1.055, 0.095] },
          { layer = "Metal2.drawing", box = [0.815, -0.135, 1.105, 0.160] } ]

[macro]
name = "tpl_macro_pad"
rows = ["tpl_row", "tpl_row_pad"]

what = """\
A macro of two rows of the clean cell, the second mirrored about x: VDD shared on y = 4.20, VBN \
on track 5 of both rows."""
expect = []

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

[macro]
name = "tpl_macro"
rows = ["tpl_row", "tpl_row"]

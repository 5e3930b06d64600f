what = """\
The VSS rail drawn from x -0.005: full width, centred, but 0.005 um past the left edge \
(Metal1.drawing and Metal1.pin); rails end on the sides."""
expect = ["outside:left", "outside:left"]

[cells.tpl_rail_l]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0, x = [-0.005, 1.92] },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

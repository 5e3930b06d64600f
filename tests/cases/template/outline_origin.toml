what = """\
The clean cell, outline and all, moved 0.48 um to the right: its outline starts at (0.48, 0)."""
expect = ["outline:origin"]

[cells.tpl_moved]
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
shift = [0.48, 0.0]

what = """\
The clean cell without its prBoundary outline."""
expect = ["outline:missing"]

[cells.tpl_no_outline]
steps = 4
outline = false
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

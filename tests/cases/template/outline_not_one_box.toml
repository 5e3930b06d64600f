what = """\
The outline drawn as an L: 4.00 um tall over the whole width and 4.20 um over its left half; its \
bounding box is the template's."""
expect = ["outline:boxes"]

[cells.tpl_outline_l]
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
outline = false
boxes = [ { layer = "prBoundary.boundary", box = [0.0, 0.0, 1.92, 4.00] },
          { layer = "prBoundary.boundary", box = [0.0, 4.00, 0.96, 4.20] } ]

what = """\
An Activ box ending on the right edge (x 1.52 to 1.92): inside."""
expect = []

[cells.tpl_on_r]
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
boxes = [ { layer = "Activ.drawing", box = [1.520, 0.60, 1.920, 1.20] } ]

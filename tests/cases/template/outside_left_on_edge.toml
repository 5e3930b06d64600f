what = """\
An Activ box ending on the left edge (x 0 to 0.40): inside."""
expect = []

[cells.tpl_on_l]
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
boxes = [ { layer = "Activ.drawing", box = [0.000, 0.60, 0.40, 1.20] } ]

what = """\
A Metal2 box reaching 0.10 um below the bottom edge with no via to the VSS rail: within the half \
width, but no landing of the rail."""
expect = ["outside:bottom"]

[cells.tpl_m2_b]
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
boxes = [ { layer = "Metal2.drawing", box = [1.30, -0.10, 1.50, 0.30] } ]

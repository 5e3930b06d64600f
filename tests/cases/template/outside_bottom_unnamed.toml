what = """\
A box on a layer number the kit's layer properties do not name, 0.005 um below the bottom edge: \
every layer in the GDS is checked."""
expect = ["outside:bottom"]

[cells.tpl_unnamed_b]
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
boxes = [ { layer = "unnamed", box = [0.20, -0.005, 0.60, 0.30] } ]

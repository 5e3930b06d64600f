what = """\
The VDD rail 0.005 um above the top edge: not centred on it, and its Metal1.drawing and Metal1.pin \
reach 0.135 um past the edge, past the rail's half width."""
expect = ["outside:top", "outside:top", "rail:VDD:centre"]

[cells.tpl_vdd_up]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", y = 4.205 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

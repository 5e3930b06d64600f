what = """\
The VDD rail 0.005 um below the top edge, not centred on it (it reaches 0.125 um past the edge, \
within the rail's half width)."""
expect = ["rail:VDD:centre"]

[cells.tpl_vdd_down]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", y = 4.195 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

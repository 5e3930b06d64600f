what = """\
An outline 4.195 um tall, 0.005 short of the template height. VDD stays on track 10 (y = 4.20), so \
its Metal1.drawing and Metal1.pin reach 0.135 um past the top edge, past the rail's half width."""
expect = ["height:cell", "outside:top", "outside:top"]

[cells.tpl_short]
steps = 4
grow = [0.000, -0.005]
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

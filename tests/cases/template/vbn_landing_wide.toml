what = """\
A VBN landing 0.295 x 0.315 um: its longer side at the 0.315 limit, its shorter side one grid step \
past 0.29."""
expect = ["vbn-metal1:size"]

[cells.tpl_wide]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.295, 0.315] },
]

what = """\
VBN on Metal3 track 4 (y = 1.68), its tail stack moved with it."""
expect = ["rail:VBN:missing"]

[cells.tpl_vbn_t4]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 4 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 4, landing = [0.290, 0.315] },
]

what = """\
VBN drawn as a Metal2 rail on track 5 (drawing, pin, label), the stack ending on it."""
expect = ["rail:VBN:missing"]

[cells.tpl_vbn_m2]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal2", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315], via2 = false },
]

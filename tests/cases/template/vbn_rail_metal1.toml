what = """\
The planted patch: the bias rail moved from Metal3 onto Metal1 (drawing, pin and label), the \
tail stack landing on it."""
expect = ["rail:VBN:missing", "vbn-metal1:label", "vbn-metal1:pin", "vbn-metal1:side",
          "vbn-metal1:size"]

[cells.tpl_vbn_m1]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal1", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315], via2 = false },
]

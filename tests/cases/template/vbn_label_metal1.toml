what = """\
The clean cell with a VBN label on Metal1.text on the landing."""
expect = ["vbn-metal1:label"]

[cells.tpl_vbn_label]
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
labels = [ { layer = "Metal1.text", text = "VBN", at = [0.96, 2.10] } ]

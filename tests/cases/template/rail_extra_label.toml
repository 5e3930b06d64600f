what = """\
VTEST with its own label and a second one, VDET, on Metal3.text on the same rail."""
expect = ["rail:VTEST:extra-label"]

[cells.tpl_vtest_two]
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
labels = [ { layer = "Metal3.text", text = "VDET", at = [0.40, 0.84] } ]

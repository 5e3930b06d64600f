what = """\
A Via1 on the VSS rail with its Metal2 pad reaching 0.130 um below the bottom edge, the rail's \
half width, and a VSS label on Metal1.text at y -0.13 on the rail: inside the allowance."""
expect = []

[cells.tpl_pad_b]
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
boxes = [ { layer = "Via1.drawing", box = [0.865, -0.095, 1.055, 0.095] },
          { layer = "Metal2.drawing", box = [0.815, -0.130, 1.105, 0.160] } ]
labels = [ { layer = "Metal1.text", text = "VSS", at = [0.40, -0.13] } ]

what = """\
A Via1 on the VDD rail with its Metal2 pad reaching 0.130 um above the top edge, the rail's half \
width: inside the allowance."""
expect = []

[cells.tpl_pad_t]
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
boxes = [ { layer = "Via1.drawing", box = [0.865, 4.105, 1.055, 4.295] },
          { layer = "Metal2.drawing", box = [0.815, 4.040, 1.105, 4.330] } ]

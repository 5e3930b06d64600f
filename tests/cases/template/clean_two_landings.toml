what = """\
Two tail-gate stacks on VBN, one near each side of the cell, each with a 0.29 x 0.315 um \
landing: both legal."""
expect = []

[cells.tpl_two]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.360, track = 5, landing = [0.290, 0.315] },
  { x = 1.560, track = 5, landing = [0.290, 0.315] },
]

what = """\
An outline 4 x 0.48 + 0.005 = 1.925 um wide, rails across it."""
expect = ["width:step"]

[cells.tpl_wide_off]
steps = 4
grow = [0.005, 0.000]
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

what = """\
The same short VDET rail in a cell with no symbolic cell given: it ends nothing."""
expect = ["rail:VDET:missing"]

[cells.tpl_buf]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8, x = [0.0, 1.71] },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

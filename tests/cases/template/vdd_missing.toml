what = """\
No VDD rail (drawing, pin and label gone)."""
expect = ["rail:VDD:missing"]

[cells.tpl_no_vdd]
steps = 4
rails = [
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

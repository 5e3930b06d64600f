what = """\
A label on Metal2.text 0.05 um below the bottom edge, on no Metal2 of the VSS rail: a text crosses \
as a shape does."""
expect = ["outside:bottom"]

[cells.tpl_txt_b]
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
labels = [ { layer = "Metal2.text", text = "A", at = [1.40, -0.05] } ]

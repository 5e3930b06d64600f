what = """\
The VSS rail drawn on Metal2 (drawing, pin, label) instead of Metal1. No Metal1 rail crosses the \
bottom edge, so the Metal2 drawing and pin that reach past it are no rail's landing."""
expect = ["outside:bottom", "outside:bottom", "rail:VSS:missing"]

[cells.tpl_vss_m2]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal2", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

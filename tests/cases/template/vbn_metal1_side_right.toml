what = """\
A legal-size VBN landing that touches the cell's right side (x = W). The stack has no gate \
head: its GatPoly, 0.30 um wide about the landing's 0.29, would cross the side and fail the \
outline rule too."""
expect = ["vbn-metal1:side"]

[cells.tpl_side_r]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 1.775, track = 5, landing = [0.290, 0.315], gate = false },
]

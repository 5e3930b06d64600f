what = """\
A clean cell four steps wide: rails on the template, and a tail-gate via stack (Cont on GatPoly, \
Metal1, Via1, Metal2, Via2) up to the VBN rail whose Metal1 landing is exactly one via landing, \
0.29 x 0.315 um."""
expect = []

[cells.tpl_clean]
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

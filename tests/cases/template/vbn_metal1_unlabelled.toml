what = """\
The Metal3 VBN rail kept, plus a full-width Metal1 bar on track 5 with no pin and no label, \
joined to VBN only through the tail stack: found by connectivity."""
expect = ["vbn-metal1:side", "vbn-metal1:size"]

[cells.tpl_vbn_m1_bare]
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
boxes = [ { layer = "Metal1.drawing", box = [0.0, 2.0, 1.92, 2.2] } ]

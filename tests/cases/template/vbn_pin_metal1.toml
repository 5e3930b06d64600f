what = """\
The clean cell with a Metal1.pin shape on the VBN landing."""
expect = ["vbn-metal1:pin"]

[cells.tpl_vbn_pin]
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
boxes = [ { layer = "Metal1.pin", box = [0.815, 1.94, 1.105, 2.255] } ]

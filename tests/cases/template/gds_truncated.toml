what = """\
The clean cell's GDS cut off two thirds of the way: a GDSII header, then a stream that breaks \
off inside a record."""
expect = ["input:unreadable"]

[run]
gds = "truncated"

[cells.tpl_cut]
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

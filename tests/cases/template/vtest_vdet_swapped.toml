what = """\
VTEST on track 8 and VDET on track 2 in an unflipped cell."""
expect = ["rail:VDET:extra-label", "rail:VDET:label", "rail:VTEST:extra-label", "rail:VTEST:label"]

[cells.tpl_test_swap]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10 },
  { net = "VSS", layer = "Metal1", track = 0 },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 8 },
  { net = "VDET", layer = "Metal3", track = 2 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]

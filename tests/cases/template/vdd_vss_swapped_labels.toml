what = """\
Rails in place but VDD's labelled VSS and VSS's labelled VDD."""
expect = ["rail:VDD:extra-label", "rail:VDD:label", "rail:VSS:extra-label", "rail:VSS:label"]

[cells.tpl_swap_supply]
steps = 4
rails = [
  { net = "VDD", layer = "Metal1", track = 10, label = false },
  { net = "VSS", layer = "Metal1", track = 0, label = false },
  { net = "VBN", layer = "Metal3", track = 5 },
  { net = "VTEST", layer = "Metal3", track = 2 },
  { net = "VDET", layer = "Metal3", track = 8 },
]
stacks = [
  { x = 0.960, track = 5, landing = [0.290, 0.315] },
]
labels = [ { layer = "Metal1.text", text = "VSS", at = [0.96, 4.20] },
           { layer = "Metal1.text", text = "VDD", at = [0.96, 0.00] } ]

what = """\
A copy of tech/template.toml with the VDET rail, which may end, on TopMetal1: the check knows
no spacing rule for it."""
expect = ["template:may-end"]
says = ["may_end is true on TopMetal1"]

[run]
template_sub = [["layer = \"Metal3\"\ntrack = 8", "layer = \"TopMetal1\"\ntrack = 8"]]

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

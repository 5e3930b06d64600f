what = """\
A text file named case.gds."""
expect = ["input"]

[run]
gds = "garbled"

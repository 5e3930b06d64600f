what = """\
A text file named case.gds."""
expect = ["input:format"]

[run]
gds = "garbled"

what = """\
A GDS path that does not exist."""
expect = ["input"]

[run]
gds = "missing"

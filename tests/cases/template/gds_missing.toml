what = """\
A GDS path that does not exist."""
expect = ["input:missing"]

[run]
gds = "missing"

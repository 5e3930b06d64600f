# The fast corner of the macro's specification (ff, 1.32 V, -40 C, the kit's bcs resistors and
# capacitors), nominal sample, extracted cells: the bench must give an excursion. A fine ramp that
# started from an operating point solved at its own leak stopped here with no figure.
bench = "detector"
config = "signoff/detection.toml"
corner = "ff_1p32V_m40C"
extracted = true
replace = []
says = "detector: pol 0 gleak"
at_least = 1

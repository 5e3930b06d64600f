# The faulty leg's excursion cut to 10 mV: the group holding it is not flagged, and the run must
# print no n_max.
bench = "sharing"
replace = [["lt 0.15", "lt 0.01"]]
says = "the group with the faulty gate is not flagged at every N"
figure = "none"

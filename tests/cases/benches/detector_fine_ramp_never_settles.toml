# The fine ramp must run for 100 us before FLAG may set, longer than any fine ramp lasts: at every
# fraction of the coarse leak FLAG sets too soon, and the run must print no excursion and say why.
bench = "detector"
replace = [["set tsettle = 0.1u", "set tsettle = 100u"]]
says = "before the fine ramp settled from every fraction"
figure = "none"

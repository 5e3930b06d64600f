# The replica's current cut to 9 nA: 64 fault-free detectors stay below det_load's trip, so
# the sweep reaches its top undecided; the run must say so and print the top, 64, as a lower bound.
bench = "sharing"
replace = [[".param iref=94u itref=20n", ".param iref=94u itref=9n"]]
says = "the sweep's top, 64 detectors, was reached: n_max is a lower bound"
figure = "64"

# The replica's current raised tenfold: 16 fault-free detectors draw past det_load's trip, so FLAG
# is set before any leak; the run must print no excursion.
bench = "detector"
replace = [[".param iref=94u itref=20n", ".param iref=94u itref=200n"]]
says = "FLAG is set with no leak"
figure = "none"

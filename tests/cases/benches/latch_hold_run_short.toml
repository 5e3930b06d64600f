# The transient cut to 6 ns: the held steps 7 to 11 have no points, where a measure gives 0, and
# the run must stop with no count printed.
bench = "latch_hold"
replace = [["tran 1p $tstop 0 5p", "tran 1p 6n 0 5p"]]
says = "short of"
figure = "none"

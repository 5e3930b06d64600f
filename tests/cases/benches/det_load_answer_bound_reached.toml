# The answer time's run bounded at 20 time steps, short of FLAG's rise: the run must stop at the
# bound, say so and print no answer time.
bench = "det_load"
replace = [["set maxsteps = 20000", "set maxsteps = 20"]]
says = "took 20 time steps, its bound"
name = "response_ns"
figure = "none"

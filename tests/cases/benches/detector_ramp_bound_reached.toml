# Every transient bounded at 20 time steps, short of the coarse ramp's: the run must stop there,
# say so and print no excursion.
bench = "detector"
replace = [["set maxsteps = 20000", "set maxsteps = 20"]]
says = "the coarse ramp took 20 time steps, its bound"
figure = "none"

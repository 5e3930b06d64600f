# Every transient bounded at 1200 time steps: the ramps need at most some 730, the stream some
# 1800, so the stream's run must stop at the bound, say so and print no false_flags.
bench = "detector"
replace = [["set maxsteps = 20000", "set maxsteps = 1200"]]
says = "the stream's run took 1200 time steps, its bound"
name = "false_flags"
figure = "none"

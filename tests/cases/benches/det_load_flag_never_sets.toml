# VDET swept only 10 mV below VTEST, short of the falling trip point: FLAG never sets, and the run
# must say so and print no hysteresis.
bench = "det_load"
replace = [["dc VDROP 0 0.4 0.5m", "dc VDROP 0 0.01 0.5m"]]
says = "FLAG never sets within the sweep"
figure = "none"

# VDET stepped to 20 mV short of the falling trip in place of 10 mV past it: FLAG never sets, and
# the run must print no answer time.
bench = "det_load"
replace = [["let x = $dset + 0.010", "let x = $dset - 0.02"]]
says = "FLAG not set 490 ns after"
name = "response_ns"
figure = "none"

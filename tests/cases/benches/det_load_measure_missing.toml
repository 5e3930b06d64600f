# det_load's FLAG pin left on a node of its own: v(flag), which the bench reads, does not exist,
# and the run must stop with no hysteresis printed.
bench = "det_load"
replace = [["XLOAD flag vdd", "XLOAD flag_elsewhere vdd"]]
says = "flag"
figure = "none"

# Two voltage sources forcing one node to different levels: no operating point exists, ngspice
# stops, and the run gives no count.
bench = "latch_hold"
replace = [["VDD vdd 0 {vdd}", "VDD vdd 0 {vdd}\nVCLASH1 clash 0 1\nVCLASH2 clash 0 2"]]
says = ""
figure = "none"

# deliberately garbled: the array is never closed
cell = "garbled"
width_um = 1.44
ports = ["VDD", "VSS"

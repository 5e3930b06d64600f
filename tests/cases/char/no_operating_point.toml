does = "Two voltage sources force Y to 0.5 V and 0.6 V at once. No operating point exists, and ngspice ends the transient with timestep too small but exits with 0."
replace = [[".ends", "Vclash_low Y VSS 0.5\nVclash_high Y VSS 0.6\n.ends"]]
exit = 1
says = "timestep too small"

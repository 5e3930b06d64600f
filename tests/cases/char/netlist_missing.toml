does = "The case has no folder, so the extracted netlist of cml_buf is missing."
exit = 1
says = "no extracted netlist"

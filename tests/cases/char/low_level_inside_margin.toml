does = "The load of Y (X3) is shortened from 4.395 um to 2.615 um. Y settles at 0.9422 V low, 2.2 mV inside the 20 mV margin below VDD - 0.24 V, and is refused."
replace = [["X3 Y VDD well_0_2_31 rppd l=4.395u w=0.5u\n", "X3 Y VDD well_0_2_31 rppd l=2.615u w=0.5u\n"]]
exit = 1
says = "Y settles at 0.942"

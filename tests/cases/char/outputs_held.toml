does = "Zero-volt sources hold Y and Y_N at VDD, so neither output moves, and the rise of Y is refused."
replace = [[".ends", "Vhold_y Y VDD 0\nVhold_y_n Y_N VDD 0\n.ends"]]
exit = 1
says = "Y moves from 1.2000 to 1.2000 V on its rise"

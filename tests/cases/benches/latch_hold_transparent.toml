# CK held high, so the latch never holds: Q follows D into the two held steps of each state
# where D differs from it, and the bench must count those four.
bench = "latch_hold"
replace = [["VCK cks 0 PWL(0 1 1n 1 1.05n 0 6n 0 6.05n 1 7n 1 7.05n 0)", "VCK cks 0 1"]]
says = ""
figure = 4

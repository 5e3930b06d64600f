# Ideal outputs with two shallow held steps, 2 mV in step 2 and 5 mV in step 9: the least held
# difference is the first one's.
bench = "latch_hold"
replace = [["XL d d_n ck ck_n q q_n vdd 0 vbn vtest vdet cml_latch_row", """VQD qd 0 PWL(0 0.3 2.3n 0.3 2.31n 0.002 2.5n 0.002 2.51n 0.3 6n 0.3 6.05n -0.3 9.3n -0.3 9.31n -0.005 9.5n -0.005 9.51n -0.3)
BQ q 0 V = {vdd} - 0.3 + v(qd)
BQN q_n 0 V = {vdd} - 0.3"""]]
says = ""
name = "least_mv"
figure = 2

# The latch replaced by ideal outputs 300 mV apart in the held state, except 200 ps of step 3,
# where Q sits 1 mV under Q_N: one step lost, just past the limit.
bench = "latch_hold"
replace = [["XL d d_n ck ck_n q q_n vdd 0 vbn vtest vdet cml_latch_row", """VQD qd 0 PWL(0 0.3 3.3n 0.3 3.31n -0.001 3.5n -0.001 3.51n 0.3 6n 0.3 6.05n -0.3)
BQ q 0 V = {vdd} - 0.3 + v(qd)
BQN q_n 0 V = {vdd} - 0.3"""]]
says = ""
figure = 1

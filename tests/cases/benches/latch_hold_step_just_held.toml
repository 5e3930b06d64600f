# As latch_hold_step_just_lost, but in step 8, with Q = 0 held, Q_N sits 1 mV over Q for 200 ps:
# no step lost, and 1 mV is the least held difference.
bench = "latch_hold"
replace = [["XL d d_n ck ck_n q q_n vdd 0 vbn vtest vdet cml_latch_row", """VQD qd 0 PWL(0 0.3 6n 0.3 6.05n -0.3 8.3n -0.3 8.31n -0.001 8.5n -0.001 8.51n -0.3)
BQ q 0 V = {vdd} - 0.3 + v(qd)
BQN q_n 0 V = {vdd} - 0.3"""]]
says = ""
name = "least_mv"
figure = 1

# The second latch, whose clock swings 300 mV, replaced by ideal outputs 300 mV apart in the held
# state, except 200 ps of step 10, where Q_N sits 1 mV under Q while Q = 0 is held: one step lost.
bench = "latch_hold"
replace = [["XLW dw dw_n ckw ckw_n qw qw_n vdd 0 vbn vtest vdet cml_latch_row", """VQD qd 0 PWL(0 0.3 6n 0.3 6.05n -0.3 10.3n -0.3 10.31n 0.001 10.5n 0.001 10.51n -0.3)
BQ qw 0 V = {vdd} - 0.3 + v(qd)
BQN qw_n 0 V = {vdd} - 0.3"""]]
says = ""
name = "steps_lost_w"
figure = 1

# The leak's sweep tops out at 1 uS, far below any leak that sets FLAG: the run must print no
# excursion (never a zero) and say why.
bench = "detector"
replace = [["PWL(0 0 20u 1m)", "PWL(0 0 20u 1u)"], ["alter VTOP dc = 1m", "alter VTOP dc = 1u"]]
says = "FLAG never sets within the sweep"
figure = "none"

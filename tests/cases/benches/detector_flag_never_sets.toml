# The leak's sweep tops out at 1 uS, far below any leak that sets FLAG: the run must print no
# excursion (never a zero) and say why.
bench = "detector"
replace = [["set gtop = 2.5m", "set gtop = 1u"]]
says = "FLAG never sets within the sweep"
figure = "none"

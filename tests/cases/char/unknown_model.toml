does = "One tail finger (X5) is an instance of nokit_nmos, a subcircuit that no model file defines, so ngspice stops while it reads the netlist."
replace = [["X5 VSS VBN tail VSS sg13_lv_nmos ", "X5 VSS VBN tail VSS nokit_nmos "]]
exit = 1
says = "unknown subckt"

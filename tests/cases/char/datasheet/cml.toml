[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[library]
cells = ["small_buf", "small_det", "small_latch"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "small_buf"
levels = { A = ["vdd - 0.42", "vdd"], A_N = ["vdd - 0.42", "vdd"], Y = ["vdd - 0.3", "vdd - 0.05"], Y_N = ["vdd - 0.3", "vdd - 0.05"] }

[[cell]]
name = "small_det"
bench = "detector"
reason = "a detector has no logic; the detector bench judges the flag it sets"

[[cell]]
name = "small_latch"
levels = { D = ["vdd - 0.42", "vdd"], D_N = ["vdd - 0.42", "vdd"], CK = ["vdd - 0.4", "vdd"], CK_N = ["vdd - 0.4", "vdd"], Q = ["vdd - 0.3", "vdd - 0.05"], Q_N = ["vdd - 0.3", "vdd - 0.05"] }

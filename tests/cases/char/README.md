# Characteriser cases

Each case is one input of the characteriser, run on cml_buf at typ_1p20V_25C over the full grid
with two workers by tests/char/test_char_cases.py. A case is a TOML file. The runner copies
build/extracted/cml_buf.spice (`make extract`) into the case's folder under build/char-cases,
makes the case's changes in the copy and passes that folder as `--extracted`, so no extracted
netlist is committed.

A failing case must exit with 1 and leave no .lib or .part file in its output folder. Its standard
error must hold the case's `says` text and name the cell, the corner and a grid point (input slew
and load). The passing case must exit with 0 and write a library whose cml_buf has its timing arcs.

| key | meaning |
| --- | --- |
| `does` | what the case changes and what follows, in a sentence or two |
| `replace` | pairs of [old, new] text; each old text must occur exactly once in the extracted netlist; a case without it gets no netlist |
| `exit` | the exit code the characteriser must return, 1 or 0 |
| `says` | text that standard error must hold when the exit code is 1 |

| case | change | result |
| --- | --- | --- |
| netlist_missing | no replace, so no cml_buf.spice | exit 1, "no extracted netlist" |
| unknown_model | tail finger X5 is an instance of nokit_nmos, which no model file defines | exit 1, "unknown subckt" |
| no_operating_point | two voltage sources force Y to 0.5 V and 0.6 V | exit 1, "timestep too small" |
| outputs_held | zero-volt sources hold Y and Y_N at VDD | exit 1, "Y moves from 1.2000 to 1.2000 V on its rise" |
| low_level_inside_margin | X3, the load of Y, shortened from 4.395 um to 2.615 um | exit 1, "Y settles at 0.942" |
| low_level_outside_margin | X3 shortened from 4.395 um to 2.665 um | exit 0 and a library |

In unknown_model, ngspice stops while it reads the netlist and exits with 1. In
no_operating_point, ngspice fails to find the operating point, ends the transient with "timestep
too small" and still exits with 0, so the characteriser must read the log.

The margin pair places the low level of Y on either side of the limit. A low level must settle at
least 20 mV below VDD - 0.24 V, that is below 0.94 V at typ. Y settles at 0.7858 V with the
extracted 4.395 um load and at 0.9347 V with 2.7 um, in single grid points run by char/gate.py at
input slew 10 ps and load 1 fF. The two lengths were interpolated from these figures. With 2.615 um Y settles at
0.9422 V, and with 2.665 um at 0.9378 V, both at the grid's first point and at its last (input
slew 150 ps, load 20 fF), so that the pair lies 2.2 mV on either side of the limit. A shorter load
lowers the swing and raises the low level, which is why the cases shorten it.

The high level cannot be brought near its limit in the same way. The off leg carries almost no
current, so Y settles high at 1.1989 V with the 4.395 um load and at 1.1993 V with 2.615 um. The
high side of the margin is tested on synthetic waves in tests/char/test_char_units.py instead.

The runner took 111 s and 116 s in two runs on this machine.

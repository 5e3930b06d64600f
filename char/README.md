# Characteriser

`characterise.py` measures every built cell of signoff/cml.toml in ngspice and writes one Liberty
file a corner. It simulates the netlist that signoff simulates, `build/extracted/CELL.spice` from
`signoff extract signoff/cml.toml CELL`, with the kit's model sections loaded as signoff loads
them for that corner (`config.py`, `Corner.header`). The inputs are driven at the levels of the
configuration's `[[cell]]` entries, and the bias comes from its `[library]` fixture. Each grid point
is one ngspice run with one thread in its own folder under `build/char/CELL/CORNER/`, and the runs
go through the executor interface of `executor.py` (a process pool of nproc workers by default).

    $PYTHON_EXE char/characterise.py --corner typ_1p20V_25C --out build/lib
    $PYTHON_EXE char/verilog.py --out build/verilog
    $PYTHON_EXE char/datasheet.py --check

`make lib` measures both corners into build/lib, where signoff's `rebuilt` holds lib/ to it within
1 %. `make verilog` writes the Verilog from the committed lib/, and signoff's `rebuilt` holds
verilog/ to it byte for byte. `make datasheets` checks the generated part of every cell's README
against lib/. `make lib-commit` copies build/lib to lib/ and writes verilog/, the datasheets and
their pictures again, to be committed.

## Cells

`cells.toml` gives each cell a kind. A gate has one input pair, and each output follows one leg
of it (cml_buf). The latch is cml_latch. A bare cell (bias_ref, swing_det, det_load, cml_tap,
cml_end) gets its pins, their directions and its area, which is the LEF's width times height, and
an input pair that a gate output drives (swing_det's P and N) gets its capacitance. A built cell
with no entry is an error.

## Thresholds

Every pin's delay and slew points are shares of that pin's own swing: the delay at 50 %, the slew
from 20 % to 80 %. An input's swing lies between its stated levels, VDD - 0.42 V and VDD. An
output's lies between the levels it settles at before and after the edge, which signoff's arcs
check also takes as the output's rails. A legal input pair switches together. Both legs are
straight ramps between the levels that cross each other at 50 % at the reference time, and the
input slew is the time from 20 % to 80 % of one leg's ramp. The delay therefore runs from the
input pair's differential crossing to the output leg's mid-swing, which is also the output pair's
differential crossing, so the tables chain from one gate to the next.

Points fixed in volts below VDD (delay at VDD - 0.15 V, slew from VDD - 0.24 V to VDD - 0.06 V)
were tried first. signoff drives an input's thresholds as shares of its stated levels but measures
an output's against VDD, so an input slew index then stands for a ramp of the input's 0.42 V swing
nearly three times as long as an output edge of that slew, and a falling output leg crosses VDD - 0.15 V before the input pair crosses.
cml_buf at typ gave negative delays from an input slew of 25 ps at a 1 fF load (-3.9 ps) and
-18.2 ps at 50 ps (char/gate.py with those points, 2026-12-21), inside the 10 to 150 ps that a
gate gives, which the characteriser must refuse.

An output must still settle at least 20 mV below VDD - 0.24 V when low and 20 mV above VDD - 0.06 V
when high, at every point, so that a swing too small for the detectors is refused.

## Tables

| group | axes | definition |
| --- | --- | --- |
| cell_rise, cell_fall, rise_transition, fall_transition | input slew 10, 25, 50, 100, 150 ps x load 1, 2.5, 5, 10, 20 fF | both outputs loaded alike |
| rise_constraint, fall_constraint | CK slew x D slew, 10, 25, 100 ps | latch only, below |
| rise_power, fall_power | as the delay tables | the supply's charge beyond its standing current times VDD, less the loads' C x VDD^2 / 2, half of it on each output of the pair |
| leakage_power | a state each | the cell's own VDD current times VDD; the fixture's reference comes from ground |
| capacitance | | charge over swing of each input leg at the smallest slew, the mean of both edges |

A CML gate draws its tail current whatever its state, so its switching energy is a small residual
of either sign. The energy tables follow signoff's definition, in which the loads' term is most of
the figure (signoff/pending, review:energy_residual). The second simulation holds the static
power instead.

## Latch

The transparent arc runs from D to Q with CK held high, on the gate's grid. The clock arc runs from
CK's rising edge to Q, with D set while the latch holds. Setup and hold are measured against CK's
falling edge, which closes the latch, by bisection over the gap between the two edges, 9 steps from
-150 to 250 ps, with 5 fF on each output. The setup time is the least gap at which the latch
stores the new D and the D to Q delay is at most 10 % longer than at a gap of 1 ns. The hold time
is the least gap after the close at which D may change while Q keeps its value and moves, from its
level before CK falls, by at most 10 % of its swing more than at a gap of 1 ns. The charge over swing of D depends on the clock's state, so its capacitance is the
geometric mean of the two.

## Bad input

A run that does not converge, a missing extracted netlist, an output that does not cross its
points, a delay, slew, capacitance or charge that is not a positive number, and an output that
settles inside the margin each stop the characteriser with the cell, the corner and the grid
point named, and no Liberty file is written (tests/cases/char/README.md).

## Run time

| corner | cells | time | run |
| --- | --- | --- | --- |
| typ_1p20V_25C | all seven | 131 s | `char/characterise.py --corner typ_1p20V_25C --out build/lib`, 8 workers, 2026-12-21 |
| slow_1p08V_125C | all seven | 110 s | the same at slow_1p08V_125C |

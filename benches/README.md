# Benches

The SPICE benches are plain ngspice decks that signoff runs on the extracted cells
(signoff/cml.toml, `[[bench]]`). The hand checks are described in `hand/README.md`, and the bad
inputs of each bench in `tests/cases/benches/README.md`.

## Detector bench

`detector.sp` holds 16 cml_buf in a chain, each with its swing_det, on one det_load, with VTEST
from the replica legs (`replica.inc`) and the tails on bias_ref. A conductance on stage 8's tail
is ramped in transients, each leg alone, until FLAG crosses half of VTEST. A coarse ramp at
500 uS a microsecond finds the leak that sets FLAG, and a fine ramp at 50 uS a microsecond crosses
it again from 0.8 of that leak (0.6 or 0.4 if FLAG sets before the fine ramp has run 100 ns). The
excursion is the watched leg's drop below its no-leak low where FLAG sets, the larger of the two
legs. A PRBS-7 stream of 127 bits at 2 Gb/s with no leak then counts the false flags.

Every transient starts from the no-leak operating point, which the nodesets hold unflagged. The
fine ramp rises to its starting leak at the coarse rate and holds it for 200 ns before it ramps.
The bench used to solve an operating point at that starting leak instead. At ff, 1.32 V, -40 C
with the kit's bcs resistors and capacitors that operating point did not converge at 81.84 uS, 0.8
of the coarse leak at the nominal sample: dynamic gmin, true gmin and source stepping all failed,
with det_load's gain node G reported singular, and the transient's operating point then stopped
at "timestep too small". The same operating point converged at 81.8 and 81.9 uS, so the solution
exists and only ngspice's search from the nodesets failed. The rppd vmax warnings came from the
cml_buf loads during that search, and come from bias_ref's resistor at every operating point of
that die, converged or not.

The excursion at that die's nominal sample is 90.85 mV with ngspice's default reltol (1e-3),
89.90 mV with reltol 1e-4 and 90.67 mV with 1e-5 (`signoff sim` with `reltol=1e-4` or `1e-5`
added to `[spice]` options in a scratch copy of the configuration, 2026-12-21). Against the
earlier start, the nominal excursion moved from 93.24 to 93.31 mV at typ and from 91.77 to
92.08 mV at slow (reports/detection.md of 2026-12-20 against `make detection` and the cells'
signoff run of 2026-12-21).

## Latch hold bench

`latch_hold.sp` holds two cml_latch in normal mode (VTEST at 0 V) with bias_ref at IREF 94 uA.
The first latch takes D and CK each from a cml_buf whose inputs are ideal pairs between VDD - 0.42 V
and VDD with 50 ps edges, and each driver's output carries its swing_det. The second takes D from
a cml_buf of its own and CK from an ideal pair at the least swing of the window, 300 mV below VDD,
as the library's smallest legal gate output gives it. A cml_buf and a swing_det load each latch's
Q and Q_N. The bench runs in steps of 1 ns. The latches take Q = 1 while CK is high, CK falls, and D
toggles four times. They then take Q = 0, and the same follows.

In each held step, from 100 ps after its start, the bench takes the least difference between the
held leg and the other, and counts the steps where it is at or below zero as lost (steps_lost for
the first latch, steps_lost_w for the second). It also prints each latch's least held difference
over its ten held steps (least_mv, least_mv_w) and the swing of the clock driver's CK leg while
the first latch holds (ck_swing_mv). The rows latch_hold and latch_hold_window allow no lost step
in any of 10 mismatch samples. signoff's run judges them at typ and slow, and `make latch-hold` at
ff, 1.08 V, 125 C and ff, 1.32 V, -40 C with the kit's bcs resistors and capacitors (`signoff sim
signoff/detection.toml latch_hold`). A transient that ends before its 12 ns prints no figure.

## Sharing report

`sharing_report.py` writes reports/sharing.toml, the largest group of detectors on one det_load,
which the tiler reads. It takes the `spec/values.csv` of the cells' signoff run and the folder that
holds each corner's sharing run, and reads each `run.log` for the note that the sweep reached its
top.

    $PYTHON_EXE benches/sharing_report.py VALUES_CSV RUN_LOGS_DIR "COMMAND" DATE > FILE
    $PYTHON_EXE benches/sharing_report.py --check reports/sharing.toml FILE

Every corner of the specification must have exactly one value, a whole number of at least 1. A
missing corner, a garbled value or a missing log fails, and nothing is written. With `--check`, the
committed report must name the same corners with the same n_max and lower_bound as the one built
again; its run and date may differ. `make check-sharing` runs both, and `make sharing-report`
copies the built report into reports/.

## Detection report

`make detection` runs the detector bench at slow_1p08V_125C, ff_1p08V_125C and ff_1p32V_m40C and
the det_load bench at the two ff dies, 30 mismatch samples each (`signoff sim
signoff/detection.toml`, which adds the two ff dies to the cells' configuration), and fails when
signoff finds a row missed or not measured. The ff dies load the kit's bcs resistor and
capacitor sections, and slow loads wcs, as the specification's fast and slow corners do.
`detection_report.py` then writes build/reports/detection.md from those runs and from the cells'
signoff run (the detector at typ, det_load at typ and slow), and the committed
reports/detection.md must give the same figures; `make detection-report` copies the built report
into reports/.

    $PYTHON_EXE benches/detection_report.py --runs BENCH:FOLDER=DIE,DIE ... --named "COMMAND" ... --date DATE > FILE
    $PYTHON_EXE benches/detection_report.py --check reports/detection.md FILE

For each die the report names the kit's MOS, resistor and capacitor sections that its runs
loaded, read from each run's deck, and every run of a die must name the same. For each figure of
the two benches and each die it gives the nominal value and the least and greatest over the
samples, beside the binding row's limit. A row with samples needs exactly 30 at every die. A
missing run or deck, a deck without one of the three sections or with one twice, a figure printed
other than once or not a number, a die named twice for one bench, a bench with no runs, an unknown
bench or a missing folder fails, and nothing is written. The verdict is signoff's, and the report
judges nothing.

## Chain of four

`chain4.sp` holds five extracted cml_buf in a chain on one bias fixture, the same lines as the
library's fixture in signoff/cml.toml, with VTEST at 0 V. An ideal pair drives stage 1 between
VDD - 0.42 V and VDD, and the fifth stage, its outputs open, loads stage 4. It is the second
simulation of the Liberty: tests/char/test_second_sim.py measures stage 3's delays from the
differential crossing of its inputs to each output's 50 % point and compares them, within 10 %,
with lib/ interpolated at stage 3's measured input slew and load, and compares each stage's
supply current with the Liberty's static power and with the stage's tail current. The test prints
its figures.

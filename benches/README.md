# Benches

The SPICE benches are plain ngspice decks that signoff runs on the extracted cells
(signoff/cml.toml, `[[bench]]`). The hand checks are described in `hand/README.md`, and the bad
inputs of each bench in `tests/cases/benches/README.md`.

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
signoff finds a row missed or not measured. `detection_report.py` then writes
build/reports/detection.md from those runs and from the cells' signoff run (the detector at typ,
det_load at typ and slow), and the committed reports/detection.md must give the same figures;
`make detection-report` copies the built report into reports/.

    $PYTHON_EXE benches/detection_report.py --runs BENCH:FOLDER=DIE,DIE ... --named "COMMAND" ... --date DATE > FILE
    $PYTHON_EXE benches/detection_report.py --check reports/detection.md FILE

For each figure of the two benches and each die the report gives the nominal value and the least
and greatest over the samples, beside the binding row's limit. A row with samples needs exactly 30
at every die. A missing run, a figure printed other than once or not a number, a die named twice
for one bench, a bench with no runs, an unknown bench or a missing folder fails, and nothing is
written. The verdict is signoff's, and the report judges nothing.

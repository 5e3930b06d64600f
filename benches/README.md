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

# CI time

The budget (the architecture, section 7a): `.ci/run` within 60 minutes on 8 cores, so that a
2-core machine stays inside CI's 120. Each row is a step's measured time as `.ci/run` printed it
at its end; the run names the commit it ran on.

Run: `bash .ci/run` on a clean clone of commit 04f082f (main, step 2: bias_ref, swing_det and
det_load with the detector, det_load and sharing benches), 2026-12-20, on this project's machine
(nproc 8), with an empty environment but PATH, PDK_ROOT and PYTHON_EXE (.ci/run sets HOME to a new
empty folder); exit 2: the cells' signoff run ended SIGNOFF FAIL on the planted fault
detector_pulldown_removed (signoff/pending says why), chain16's SIGNOFF OPEN (signoff's lock is N/A
in a clone, which has no ../shared beside it). Minutes as the run printed them, to one decimal (0.0 is under 3 seconds).

| step | minutes | nproc | run date |
| --- | --- | --- | --- |
| apt packages | 0.0 | 8 | 2026-12-20 |
| EDA tools and kit | 0.0 | 8 | 2026-12-20 |
| python packages | 0.0 | 8 | 2026-12-20 |
| rust toolchain and crates | 0.0 | 8 | 2026-12-20 |
| make test | 36.1 | 8 | 2026-12-20 |
|   make test-rust | 0.4 | 8 | 2026-12-20 |
|   make test-checks | 1.7 | 8 | 2026-12-20 |
|   make test-removal | 5.3 | 8 | 2026-12-20 |
|   make cells | 0.2 | 8 | 2026-12-20 |
|   make check-template | 0.0 | 8 | 2026-12-20 |
|   make test-interop | 0.2 | 8 | 2026-12-20 |
|   make test-readers | 0.1 | 8 | 2026-12-20 |
|   make test-benches | 0.0 | 8 | 2026-12-20 |
|   make test-bench-cases | 0.3 | 8 | 2026-12-20 |
|   make bench-sims | 3.7 | 8 | 2026-12-20 |
|   make test-hand | 0.2 | 8 | 2026-12-20 |
|   make check-sharing | 0.0 | 8 | 2026-12-20 |
|   make lock | 0.0 | 8 | 2026-12-20 |
|   make signoff-cml | 24.2 | 8 | 2026-12-20 |
|   make signoff-chain16 | 0.0 | 8 | 2026-12-20 |

The whole run took about 36 minutes of the 60-minute budget on 8 cores; no 2-core run was made.
The cells' signoff run is now the largest step: the detector bench runs 30 mismatch samples at typ
and one run at slow on the extracted cells, each some 40 s of one core, and the planted fault
detector_pulldown_removed runs that bench again, its samples one after another. An estimate, not a
measurement: on 2 cores the samples would take about four times as long, which would put the whole
run past CI's 120 minutes; the fault's sequential samples do not shrink with cores.

The new steps of this step of the plan: test-benches (the benches' unit tests), test-bench-cases
(seven bad inputs, each a signoff sim on the schematic), bench-sims (the detector and sharing
benches on the extracted cells, no samples), test-hand (the hand checks' second simulations) and
check-sharing (reports/sharing.toml against the bench's run).

Earlier runs on the same machine: commit 58e5ff1 (2026-12-20), make test 6.0 minutes; commit
73365e2 (2026-12-20), 3.4 minutes; commit a377c06 (2026-12-19), 1.4 minutes.

## The views tests, one run each

Whole-process figures, farm-bench, 5 counted runs after one warm-up, 2026-12-20, nproc 8, on the
working tree that became commit 58e5ff1 (lef/ as committed in ba48342, unchanged since); wall
seconds as minimum / median / maximum:

| command | wall s (min / median / max) |
| --- | --- |
| `$PYTHON_EXE tests/interop/run.py --site lef/cml_site.lef --lef lef/cml_buf.lef --lef lef/cml_end.lef --lef lef/cml_tap.lef --work DIR` (both OpenROAD phases) | 1.335 / 1.413 / 1.918 |
| `$PYTHON_EXE tests/readers/lef_readers.py lef/*.lef` (KLayout and Magic) | 0.447 / 0.602 / 0.639 |

## cmlgen cell, per cell

Whole-process figures of `target/release/cmlgen cell cells/CELL --out DIR` (DIR a scratch
folder; release build of commit 73365e2, which also reads and compares the hand CDL), farm-bench,
5 counted runs after one warm-up each, 2026-12-20, nproc 8, while a CI run was going on the same
machine; wall seconds as minimum / median / maximum:

| cell | wall s (min / median / max) |
| --- | --- |
| cml_buf | 0.007 / 0.008 / 0.008 |
| cml_tap | 0.004 / 0.005 / 0.005 |
| cml_end | 0.004 / 0.006 / 0.007 |

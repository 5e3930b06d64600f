# CI time

The budget (the architecture, section 7a): `.ci/run` within 60 minutes on 8 cores, so that a
2-core machine stays inside CI's 120. Each row is a step's measured time as `.ci/run` printed it
at its end; the run names the commit it ran on.

Run: `bash .ci/run` on a clean clone of commit 73365e2 (main, the cmlgen and template-check
repair), 2026-12-20, on this project's machine (nproc 8), with an empty environment but PATH,
PDK_ROOT and PYTHON_EXE (.ci/run sets HOME to a new empty folder); exit 0, both signoff runs
SIGNOFF OPEN (signoff's lock is N/A in a clone, which has no ../shared beside it). Minutes as the
run printed them, to one decimal (0.0 is under 3 seconds).

| step | minutes | nproc | run date |
| --- | --- | --- | --- |
| apt packages | 0.0 | 8 | 2026-12-20 |
| EDA tools and kit | 0.0 | 8 | 2026-12-20 |
| python packages | 0.0 | 8 | 2026-12-20 |
| rust toolchain and crates | 0.0 | 8 | 2026-12-20 |
| make test | 3.4 | 8 | 2026-12-20 |
| make test-rust (build and cargo test) | 0.4 | 8 | 2026-12-20 |
| make test-checks | 0.9 | 8 | 2026-12-20 |
| make test-removal | 1.6 | 8 | 2026-12-20 |
| make cells | 0.0 | 8 | 2026-12-20 |
| make check-template | 0.0 | 8 | 2026-12-20 |
| make lock | 0.0 | 8 | 2026-12-20 |
| make signoff-cml | 0.6 | 8 | 2026-12-20 |
| make signoff-chain16 | 0.0 | 8 | 2026-12-20 |

The whole run took about 3.5 minutes of the 60-minute budget on 8 cores; no 2-core run was made.
The removal run (43 removals of the template check's checks, each running that check's tests on
its own copy, 8 workers) is the largest step: 93 s wall in this run, its longest single removal
23 s. No 2-core run was made; an estimate, not a measurement: four times as long on 2 cores
would be about 6 minutes.

The run before, on commit a377c06 (2026-12-19, the same machine), took 1.4 minutes for make test,
before the removal run and the new cases existed.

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

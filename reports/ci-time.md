# CI time

The budget (the architecture, section 7a): `.ci/run` within 60 minutes on 8 cores, so that a
2-core machine stays inside CI's 120. Each row is a step's measured time as `.ci/run` printed it
at its end; the run names the commit it ran on.

Run: `bash .ci/run` on a clean clone of commit a377c06 (main), 2026-12-19, on this project's
machine (nproc 8), with an empty HOME; exit 0, both signoff runs SIGNOFF OPEN. Minutes as the run
printed them, to one decimal (0.0 is under 3 seconds). The crates were fetched from the registry
into the clone's own CARGO_HOME during the "rust toolchain and crates" step.

| step | minutes | nproc | run date |
| --- | --- | --- | --- |
| apt packages | 0.0 | 8 | 2026-12-19 |
| EDA tools and kit | 0.0 | 8 | 2026-12-19 |
| python packages | 0.0 | 8 | 2026-12-19 |
| rust toolchain and crates | 0.0 | 8 | 2026-12-19 |
| make test | 1.4 | 8 | 2026-12-19 |
| make test-rust (build and cargo test) | 0.5 | 8 | 2026-12-19 |
| make test-checks | 0.3 | 8 | 2026-12-19 |
| make cells | 0.0 | 8 | 2026-12-19 |
| make check-template | 0.0 | 8 | 2026-12-19 |
| make lock | 0.0 | 8 | 2026-12-19 |
| make signoff-cml | 0.6 | 8 | 2026-12-19 |
| make signoff-chain16 | 0.0 | 8 | 2026-12-19 |

The whole run took about 1.5 minutes of the 60-minute budget on 8 cores; no 2-core run was made.

## cmlgen cell, per cell

Whole-process figures of `target/release/cmlgen cell cells/CELL` (release build), 5 counted runs
after one warm-up each, 2026-12-19, nproc 8; wall seconds as minimum / median / maximum:

| cell | wall s (min / median / max) |
| --- | --- |
| cml_buf | 0.009 / 0.010 / 0.010 |
| cml_tap | 0.005 / 0.006 / 0.006 |
| cml_end | 0.005 / 0.006 / 0.006 |

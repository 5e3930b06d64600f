# CI time

The budget (the architecture, section 7a): `.ci/run` within 60 minutes on 8 cores, so that a
2-core machine stays inside CI's 120. Each row is a step's measured time as `.ci/run` printed it
at its end; the run names the commit it ran on.

Run: (commit, machine)

| step | minutes | nproc | run date |
| --- | --- | --- | --- |
| apt packages | | | |
| EDA tools and kit | | | |
| python packages | | | |
| rust toolchain and crates | | | |
| make test | | | |
| make test-rust | | | |
| make test-checks | | | |
| make cells | | | |
| make check-template | | | |
| make lock | | | |
| make signoff-cml | | | |
| make signoff-chain16 | | | |

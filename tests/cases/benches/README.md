# Bench cases

Each file is one bad input of a bench (benches/detector.sp, det_load.sp, sharing.sp): a copy of the
bench's deck with the listed text replaced, run by `signoff sim` on the schematic at the typical
corner with no mismatch samples (tests/benches/test_bench_cases.py). A case names the bench, its
replacements (each must occur in the deck exactly once, so that a case cannot go stale silently),
what the run's log must say, and whether the bench's figure must be missing (`figure = "none"`)
or must be printed with the given value.

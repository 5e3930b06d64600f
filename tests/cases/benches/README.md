# Bench cases

Each file is one input of a bench (benches/detector.sp, det_load.sp, sharing.sp): a copy of the
bench's deck with the listed text replaced, run by `signoff sim` on the schematic at the typical
corner with no mismatch samples (tests/benches/test_bench_cases.py). Most are bad inputs, whose
figure must be missing. The two stream cases are controls of the false-flag count: one gate's
leak set just past and just short of the leak that set FLAG on the ramp, applied under the data
stream.

| key | meaning |
| --- | --- |
| `bench` | the bench whose deck is copied |
| `replace` | pairs of text and its replacement; each text must occur in the deck exactly once, so that a case cannot go stale silently |
| `says` | text the run's log must hold |
| `name` | the figure judged, if not the bench's first (excursion_mv, hysteresis_mv, n_max) |
| `figure` | `"none"` where the figure must be missing, else the value it must print |
| `at_least` | in place of `figure`: the least value the figure may print |

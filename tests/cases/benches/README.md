# Bench cases

Each file is one input of a bench (benches/detector.sp, det_load.sp, sharing.sp and
latch_hold.sp): a copy of the bench's deck with the listed text replaced, run by `signoff sim`
with no mismatch samples (tests/benches/test_bench_cases.py), on the schematic at the typical
corner unless the case names another. Most are bad inputs, whose figure must be missing. The two
stream cases are controls of the false-flag count: one gate's leak set just past and just short
of the leak that set FLAG on the ramp, applied under the data stream. detector_fast_corner runs
the bench unchanged on the extracted cells at ff, 1.32 V, -40 C with the kit's bcs resistors and
capacitors, where it must give a figure. Most latch_hold cases put ideal outputs in the latch's
place, so that the count and the least held difference are known exactly.

| key | meaning |
| --- | --- |
| `bench` | the bench whose deck is copied |
| `config` | a configuration that includes signoff/cml.toml, such as signoff/detection.toml, run in its place |
| `corner` | the corner run, if not typ_1p20V_25C |
| `extracted` | `true` to run on the extracted cells, not the schematic |
| `replace` | pairs of text and its replacement; each text must occur in the deck exactly once, so that a case cannot go stale silently |
| `says` | text the run's log must hold |
| `name` | the figure judged, if not the bench's first (excursion_mv, hysteresis_mv, n_max, steps_lost) |
| `figure` | `"none"` where the figure must be missing, else the value it must print |
| `at_least` | in place of `figure`: the least value the figure may print |

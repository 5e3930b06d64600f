# Design-review findings and what covers each

Each finding of the design review (DR1 to DR10) with the test or run that covers it today, or the
step of the plan (the architecture, section 9) that will. "Not covered yet" means no test or run
judges it now.

| finding | what it asks | covered today by | still to come |
| --- | --- | --- | --- |
| DR1 layer numbers from a file that lacks them | every layer read by name from the kit's layer properties | the `rules` crate's tests in `make test` (`cargo test`): resolves_every_layer_the_compactor_draws, a_deleted_layer_name_fails_naming_it, the_stream_map_lacks_device_layers | |
| DR2 the template check failed every correct cell | a VBN rail on Metal1 is a shape that reaches a side, outruns one via landing, or carries a VBN pin or label | the template check's tests in `make test` (`make test-checks`, cases in tests/cases/template): clean (a tail's via landing) passes, vbn_rail_metal1 (the planted rail) fails, vbn_landing_long (a landing 0.01 um longer than the limit) fails; the check over every built cell (`make check-template`); the planted fault bias_on_metal1 in signoff's faults | |
| DR3 pairs that must cross had no primitive | a twist: each leg changes layer once, equal length and vias; the router from step 1 | the `router` crate's test a_twist_keeps_lengths_and_vias_equal, and cml_buf, whose output pair crosses in a twist named in its symbolic cell, through signoff's lvs | not covered yet: the pair check, which counts the twist on both legs, and its planted fault pair_leg_long: step 3 |
| DR4 detectors with no load | every group ends in a det_load; no group spans rows; at most K a group | | not covered yet: step 5 (the detectors check, with a tiling that leaves a detector right of the last det_load and one with K+1 detectors, each of which must fail) |
| DR5 the sharing limit came after the tiler | a sharing bench in the cells configuration, to N = 64; reports/sharing.toml read by the tiler | | not covered yet: step 2 (the sharing bench, signoff's spec row sharing) and step 5 (the tiler stops when reports/sharing.toml is missing) |
| DR6 the campaign could not fit in CI | one extracted harness a gate type, DC first, transients for DC misses; CI at most 60 minutes on 8 cores | `.ci/run` times each step, kept in reports/ci-time.md | not covered yet: the campaign itself: step 7 on cml_buf, step 8 over every gate |
| DR7 the flip-flop comparison broke the locked rate | a separate bench, versus, at 1 Gb/s; proof stays at 2 Gb/s or more | the locked rows versus_rate, versus_chain_shifts and versus_stdcell, held unchanged by `signoff lock` | not covered yet: the versus bench on the extracted chain16: step 6 |
| DR8 the detector rows ignored the subthreshold slope | E >= S log10(N m); detectors sized for matching; rows over 30 mismatch samples | the locked rows detector_excursion and detector_false_flags (30 samples), held unchanged by `signoff lock` | not covered yet: the detector bench: step 2; the hand check of E from the measured S: step 7 |
| DR9 stacked cells lose swing at slow | design swing high in the window, so stacked cells keep 300 mV at slow | | not covered yet: the hand check and the stacked cells' output levels in signoff's logic at slow: step 8 (cml_and2, cml_xor2, cml_mux2, cml_dff) |
| DR10 the supply stretch rows were met before any design | binding rows 5 % and 0.1, stretch rows 1 % and 0.01, on the extracted macro | the locked rows flat_supply and versus_stdcell with their stretch rows, held unchanged by `signoff lock` | not covered yet: proof and versus on the extracted chain16: step 6 |

# Design-review findings and what covers each

Each finding of the design review (DR1 to DR15, and DR17) with the test or run that covers it today, or the
step of the plan (the architecture, section 9) that will. "Not covered yet" means no test or run
judges it now.

| finding | what it asks | covered today by | still to come |
| --- | --- | --- | --- |
| DR1 layer numbers from a file that lacks them | every layer read by name from the kit's layer properties | the `rules` crate's tests in `make test` (`cargo test`): resolves_every_layer_the_compactor_draws, a_deleted_layer_name_fails_naming_it, the_stream_map_lacks_device_layers | |
| DR2 the template check failed every correct cell | a VBN rail on Metal1 is a shape that reaches a side, outruns one via landing, or carries a VBN pin or label | the template check's tests in `make test` (`make test-checks`, cases in tests/cases/template): clean (a tail's via landing) passes, vbn_rail_metal1 (the planted rail) fails, vbn_landing_long (a landing 0.01 um longer than the limit) fails; the check over every built cell (`make check-template`); the planted fault bias_on_metal1 in signoff's faults | |
| DR3 pairs that must cross had no primitive | a twist: each leg changes layer once, equal length and vias; the router from step 1 | the `router` crate's tests a_twist_keeps_lengths_and_vias_equal and a_cross_keeps_lengths_and_vias_equal; cml_buf, whose output pair crosses in a twist named in its symbolic cell, and cml_latch, whose cross-coupled hold pair crosses in one twist (kind cross: Via2s at (18, 7) and (17, 6), both legs 9.66 um to the farthest drain with four vias by cmlgen's report), through signoff's drc, lvs, pex, lef, abutment and original (2026-12-21); the pair check (`make check-pairs`, checks/pairs.py, KLayout Python, reading the limit from the router's constants) counts the twist on both legs of cml_buf's Y/Y_N and cml_latch's Q/Q_N (1 and 1) and passes on every built cell; its tests pass a twisted pair with its twist counted on both legs and fail legs 0.01 um past the limit with the longer leg first and second, a via missing on one leg, a missing GDS and a missing pair list; the planted fault pair_leg_long (swing_det's P pin a track longer after the router's own check) fails it on length, a [[fault]] of signoff/cml.toml | not covered yet: pairs between tiles, which the router searches in step 5, and the pair check on the macro GDS and DEF |
| DR4 detectors with no load | every group ends in a det_load; no group spans rows; at most K a group | det_load ends its VDET group: its VDET rail runs from its left edge and stops Metal3's spacing short of its right edge (`ends = ["VDET"]` in its symbolic cell, a rail the template marks `may_end`); the template check holds it there in the GDS and the LEF (`make check-template`, reading each symbolic cell's `ends`; its cases in tests/cases/template: ends_clean and ends_at_spacing pass; ends_right_edge, ends_near_5nm and ends_short_5nm (5 nm either side of the stop), ends_left_5nm, ends_not_listed (a cml_buf-like cell with a short rail), ends_vbn and the ends_lef_* cases on the LEF pin fail) | not covered yet: step 5 (the detectors check, with a tiling that leaves a detector right of the last det_load and one with K+1 detectors, each of which must fail) |
| DR5 the sharing limit came after the tiler | a sharing bench in the cells configuration, to N = 64; reports/sharing.toml read by the tiler | the sharing bench (benches/sharing.sp, signoff's row sharing at both corners, N stepped 1 to 64; a run that reaches the top says so and prints it as a lower bound, the bench case sharing_top_reached); reports/sharing.toml written from it (benches/sharing_report.py) and held to a run made again in `make test` (`make check-sharing`); the hand check of n_max from det_load's trip current over one gate's detector current (`make test-hand`) | not covered yet: step 5 (the tiler stops when reports/sharing.toml is missing); the review's rule of three corners and 30 samples (signoff/pending, review:sharing_fast) |
| DR6 the campaign could not fit in CI | one extracted harness a gate type, DC first, transients for DC misses; CI at most 60 minutes on 8 cores | `.ci/run` times each step, kept in reports/ci-time.md | not covered yet: the campaign itself: step 7 on cml_buf, step 8 over every gate |
| DR7 the flip-flop comparison broke the locked rate | a separate bench, versus, at 1 Gb/s; proof stays at 2 Gb/s or more | the locked rows versus_rate, versus_chain_shifts and versus_stdcell, held unchanged by `signoff lock` | not covered yet: the versus bench on the extracted chain16: step 6 |
| DR8 the detector rows ignored the subthreshold slope | E >= S log10(N m); detectors sized for matching; rows over 30 mismatch samples | swing_det's devices are 1 um x 0.5 um (W L = 0.5 um2); the detector bench (benches/detector.sp: 16 extracted cml_buf with their swing_det on one det_load, a tail leak on stage 8 ramped until FLAG sets, each leg alone) meets detector_excursion and detector_false_flags over 30 mismatch samples at typ in signoff's run, and at slow (wcs resistors and capacitors) and the two ff dies of signoff/detection.toml (bcs) in `make detection` (reports/detection.md, 2026-12-21: 93.3 mV at typ, 73.1 to 125.3 mV over the samples; 92.1, 119.6 and 90.8 mV at slow, ff 1.08 V 125 C and ff 1.32 V -40 C, at most 144.6 mV over their samples; no false flag). The stretch, 110 mV, is met at every nominal sample but ff 1.08 V 125 C (signoff/pending, review:detector_stretch_ff_hot). The hand check (`make test-hand`, benches/hand/check.py): at slow a second simulation measures S over the 150 mV below a gate's normal low (89.6 mV a decade), one gate's detector current I0 at det_load's trip level and the trip current T, and E = S log10((T - 15 I0) / Is) is held to the bench's excursion, and floor(T / I0) to the sharing bench's n_max, within 25 %, with cases just inside and just past 25 % either side in its tests. The planted fault detector_pulldown_removed (no N-leg pull-down in swing_det) fails the row detector_excursion_nominal at each corner's nominal sample (511.7 mV at typ, 383.3 mV at slow, each a lower bound) | |
| DR9 stacked cells lose swing at slow | design swing high in the window, so stacked cells keep 300 mV at slow | cml_latch: its datasheet's hand check, which fails with every device saturated (349.9 + 303.9 + 339.1 + 296.1 = 1289.0 mV against 1080 mV), and the schematic run `python3 benches/cml_latch_sizing.py` of 2026-12-21, which keeps 349.9 mV on both legs at slow while transparent and 421.3 and 407.8 mV in hold, before and after D changes, with the clock pair in triode and the tail out of saturation (415.1 mV at typ, 432.5 mV at fast); on the extracted cell the latch's outputs settle at 0.7053 and 1.0735 V at slow (368.2 mV, lib/cml_slow_1p08V_125C.lib of 2026-12-21) and signoff's logic passes it at typ and slow | not covered yet: cml_and2, cml_xor2, cml_mux2 and cml_dff (step 8); signoff/pending, review:stacked_headroom_slow |
| DR10 the supply stretch rows were met before any design | binding rows 5 % and 0.1, stretch rows 1 % and 0.01, on the extracted macro | the locked rows flat_supply and versus_stdcell with their stretch rows, held unchanged by `signoff lock` | not covered yet: proof and versus on the extracted chain16: step 6 |
| DR11 an outline rule that fails every correct cell | nothing crosses the left and right edges; across top and bottom only the edge rail and its landings, within the rail's half width, and NWell up to its template line | the compactor's unit tests in `make test` (`cargo test -p compactor`): a shape ending on a side passes and one 5 nm past fails; a landing 0.13 um past the top and bottom edges passes and one at 0.135 um fails; a landing on another net, with no net or on a non-routing layer fails; NWell up to its line passes and 5 nm past fails. cmlgen's cases in tests/cases/cmlgen/edits.toml (a tie 5 nm and 3.56 um past the right side, pSD past the left side, cml_buf at 14.40 um, a run at column 30). The template check's cases in tests/cases/template: outside_left_5nm and outside_right_5nm fail, outside_left_on_edge and outside_right_on_edge pass, outside_bottom_pad_0135 and outside_top_pad_0135 fail, outside_bottom_pad_0130 and outside_top_pad_0130 pass, outside_bottom_psd, outside_top_activ, outside_bottom_other_net, outside_bottom_unnamed and outside_left_rail fail, nwell_past_line fails and nwell_to_line passes, and the macro cases macro_top_pad_0130/0135 and macro_nwell_top_(un)flipped. cml_end was redrawn to it (its strap pads had reached 0.145 um past the edges; they now reach 0.10 um) and passes `make check-template` and signoff's drc, lvs, pex, lef, abutment and original. The same rule on the LEFs (PIN and OBS rectangles), in the template check: lef_outline_left_5nm, lef_outline_right_5nm, lef_outline_top_5nm and lef_outline_bottom_5nm fail, lef_outline_on_edges passes, lef_outline_top_pad_0130 and lef_outline_bottom_pad_0130 pass and lef_outline_top_pad_0135 and lef_outline_bottom_pad_0135 fail (a VDD or VSS PIN rect), lef_outline_vss_top and lef_outline_vdd_bottom fail (the other edge's rail), lef_outline_obs_top and lef_outline_obs_top_0130 fail (an OBS rect never crosses), and lef_outline_top_farthest_first/last name the farthest rect in either order. In OpenROAD (`make test-interop`), an OBS past a cell's outline at the die's edge shows as GRT-0038 and fails the run | |
| DR12 outputs that never cross the thresholds | thresholds inside the smallest legal swing; an output settling within 20 mV of the lower slew point is refused | The thresholds are shares of each pin's own swing (delay 50 %, slew 20 % to 80 %), which every output crosses whatever its swing and which signoff's arcs check takes on the output's settled levels; the VDD-based points of the finding gave negative delays from a 25 ps input slew, because signoff reads an input's thresholds as shares of its stated levels (char/README.md, Thresholds). The refusal stands as written: an output must settle 20 mV beyond VDD - 0.24 V and VDD - 0.06 V. Cases (tests/cases/char, `make test-char`): low_level_inside_margin (Y at 0.9422 V, 2.2 mV inside the limit of 0.94 V) is refused and low_level_outside_margin (0.9378 V) passes; the unit tests hold the high side 1 mV either side with synthetic waves | |
| DR13 a CML gate's switching energy is a residual of either sign | measure it by signoff's definition; if signoff cannot judge it, a `tool:` row, and the static power held against a second simulation | The energy tables follow signoff's definition and its energy items pass for cml_buf and cml_latch at typ and slow; the loads' term decides them (cml_buf at typ, 1 fF: Liberty -1.515 fJ an output, ngspice -3.042 fJ for both outputs, of which -2.88 fJ is the loads' term), so the residual is not judged: signoff/pending, review:energy_residual. The static power is held by tests/char/test_second_sim.py against the chain of four (benches/chain4.sp): 210.23 uW a stage against the Liberty's 210.18 uW at typ and 172.33 against 172.48 uW at slow, within 5 %, and the stage's supply current against its tail devices' current (175.24 against 175.21 uA at typ), within 1 % | |
| DR14 a committed Liberty that nothing compares, and a Verilog compared to the last digit | measure into build/lib, hold lib/ to it by rebuilt; Verilog from the committed lib/ | `make lib` measures both corners into build/lib and signoff/cml.toml's [[rebuilt]] holds lib/*.lib to it (1 % on figures); `make verilog` writes build/verilog from the committed lib/ and a second [[rebuilt]] holds verilog/*.v to it; `make datasheets` holds every README's generated part to lib/ | |
| DR15 a second simulation that fails a correct library | stage 3's delay from its input pair's differential crossing, against the Liberty interpolated at its measured slew and load | tests/char/test_second_sim.py on benches/chain4.sp at typ and slow: the four delays of stage 3 within 10 % of the Liberty (typ: +3.6 to +4.3 %, slow: +3.0 to +5.9 %), the input slew the mean of both legs' 20 % to 80 % times; the Liberty with rise and fall swapped, doubled or halved fails at both corners; the specify delays of verilog/cml_buf.v equal the Liberty's entries at 25 ps and 10 fF | The output fall slews of the chain are 21 % (typ) to 27 % (slow) above the Liberty's, which drives straight ramps; the slews are printed, not judged |
| DR17 empty sites in an OpenROAD-placed row | no empty site: a filler drawn like every cell and placed by `filler_placement`, signed off like the rest; what signoff's abutment check does with the row cells | cml_fill (one site of NWell, the Metal1 rails and the three Metal3 rails; cmlgen, `CLASS CORE SPACER`) passes drc, abutment, lvs, pex, lef and original in signoff's run of the drawn checks (`signoff run signoff/cml.toml --only drc,abutment,lvs,pex,lef,original`, 2026-12-21); the block of blocks/ (`make block`: OpenROAD places, fills every empty site with `filler_placement cml_fill`, routes with no violation, and KLayout merges its DEF with the cells' GDS) passes routed's uses, lvs (73 devices) and drc items in the same run's `--only routed`; the planted fault vdet_strap_removed (the block's VDET strap left out) fails routed's lvs, a [[fault]] of signoff/cml.toml. signoff's abutment check laid 105 side-by-side junctions in 15 rows with no violation for the seven row cells built besides cml_end, which it lays at each row's ends. It counts each unordered pair of cell edges once, n(2n + 1) for n cells, so the eleven row cells of the first release besides cml_end make 253 junctions, under its 500 a run; the 576 of the review counts ordered pairs in every flip | |

## Repairs

| repair | what failed | what covers it now |
| --- | --- | --- |
| cell views that OpenROAD and a block flow read as the kit's own | OpenROAD 26Q2 with the kit's tech LEF discarded lef/cml_site.lef (`CLASS CORE;`: LEFPARS-1, ODB-0292) and then warned ODB-0186 for every cell; KLayout and Magic read it silently. The LEFs had no FOREIGN, no SHAPE ABUTMENT, no antenna data, cml_tap and cml_end no class of their own, duplicated OBS rectangles (six in cml_buf), and no line saying they are generated. In cml_buf, Y_N had no spot for a Via2 inside its pin and Y one | cmlgen writes the LEF text itself (cells/README.md, LEF conventions); `cargo test -p cmlgen --test lef_views` reads every view back with lef21 and holds the classes, FOREIGN, SHAPE ABUTMENT, the first line and each rectangle once, and the antenna areas to the hand calculation from the CDL (0.403 um2 on A and A_N, 1.2865 um2 on Y and Y_N). The interop test (`make test-interop`, tests/interop): the kit's tech LEF, the site and every committed cell LEF in OpenROAD, two abutted rows (the second FS), `check_placement`, `global_route` and `detailed_route` of one net a signal pin, failing on any ERROR or WARNING line (two named warnings of the kit's tech LEF and of the missing Liberty are passed over and counted), any violation or pin without access; its failing cases: the old site LEF (tests/cases/interop/site_class_core_nospace.lef), a DEF with cml_buf shifted half a site, a missing LEF, a garbled LEF, no openroad on PATH. The readers test (`make test-readers`, tests/readers): KLayout and Magic read every LEF with no error or warning and make each macro its SIZE; cases: a pin on Metal9, a truncated LEF, a missing file, no magic on PATH. Pin access: both pins of each pair reach Metal3 at two tracks (A/A_N at 3 and 4, Y/Y_N at 7 and 9) without a change to the template; cmlgen refuses an access track on a rail, on an edge, twice, fewer than two, or one whose pin or landing would come within Mn_b of another net (tests/cases/cmlgen/edits.toml, section 8), and the template check counts the points again from each LEF (`pin-access:count`, `pin-access:pair`, with `lef-rect:duplicate`; 69 new cases in tests/cases/template) |
| cmlgen refuses what would draw a wrong cell, and each template rule has its own failing case | cmlgen wrote GDS and LEF (exit 0) for a tie or run past the cell's side, cml_buf at 14.40 um (pSD at 14.405), a gate on a mistyped net (`AN`, `VB2`) or with the CDL deleted, an rppd of length 0 or 4.3951 um; a refused LEF left its GDS behind; errors named comment lines; a width of 4800000 um wrapped GDS's 32-bit coordinates; messages such as "too close to net its minimum area" and ": no ihp-sg13g2 kit there". Removing any one of five template-check checks (rail width, rail pin, outline one box, outline at (0, 0), extra label on a rail) left all 50 tests green, since tags were compared as a set | `cargo test -p cmlgen --test bad_input` in `make test`: 43 cases of one edit to a real cell (tests/cases/cmlgen/edits.toml) and the tests written out in bad_input.rs (outputs that cannot be written, PDK_ROOT empty or unset, the command line); each refused case must name FILE:LINE from the TOML parser's spans, the CDL's line where the CDL differs, and leave no GDS, LEF or .part file. cmlgen now reads the hand CDL and holds ports, devices, nets and sizes to it. The template check gives each check its own tag and its tests compare the exact list of tags; 42 new cases, among them rail_width, rail_pin_missing, outline_not_one_box, outline_origin and rail_extra_label, each failing that check alone, and the landing cases at one grid step past the limit (0.29 x 0.320 against 0.315). The removal run (`make test-removal`, tests/checks/removal.py): each of the 43 checks of checks/template.py removed in turn on a copy; in the run of 2026-12-20 on this machine (8 cores, 83 s), every removal was noticed by some test, so no check is listed as a miss |
| detection on every die, and a false-flag window the comparator can answer in | At ff, 1.08 V, 125 C the replica put VTEST 98 mV above a gate's normal low and det_load, running from VTEST, dropped VDET 158 mV below VTEST at the trip: the fault-free legs' detectors lost their drain headroom and the smallest flagged drop was 264.3 mV (`signoff sim` at c9a43b9 with the two ff dies added). The false-flag stream lasted 16 ns against a comparator that answered a small overdrive in some 28 ns, so a group just past the trip could end it unflagged; the stream's transient crawled in some runs with no error; the dies of the design review were never run | det_load's load, reference and comparator run from VDD, its inverters from VTEST, and VTEST-gated devices keep normal mode free of current, with MN_K holding FLAG low (cells/det_load/README.md); the rows hold at typ, slow and both ff dies over 30 samples each (`make detection`, which fails on a missed or unmeasured row, reports/detection.md held to the runs by `--check`, its writer's tests in tests/benches/test_detection_report.py). The stream is a whole PRBS-7 period (63.5 ns), and the row det_load_response holds det_load's answer 10 mV past its trip within 40 ns (18.3 to 31.8 ns at the four dies). The bench cases detector_stream_leak_just_past and _just_short (stage 8's leak at 1.1 and 0.9 times the flagged one, under the stream) report a flag and none. The crawl was Sparse 1.3's pivot order, ten times the fill-in on some mismatch samples (reruns of c9a43b9 at ff, 1.32 V, -40 C, 2026-12-20: 205 s against 18 s a run); signoff/cml.toml now has ngspice use KLU. Every transient stops at 20000 time steps and says so (bench cases detector_ramp_bound_reached, detector_stream_bound_reached, det_load_answer_bound_reached). The leak ramps take steps of 1 ns at most, and `.nodeset` guesses the unflagged state, after samples at ff, 1.32 V, -40 C failed with 2 ns steps or with FLAG's guess alone |
| cml_latch holds while D toggles | With CK from cml_buf at ff, 1.08 V, 125 C, 3 of 10 samples lost the state; a 300 mV clock lost it at every die | four hold fingers a side; rows latch_hold and latch_hold_window |

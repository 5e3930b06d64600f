# CI time

`.ci/run` must end within 60 minutes on 8 cores, and CI stops any run at 120 minutes. To leave
room for the steps to come, the project holds itself to 40 minutes at nproc 8 and 100 minutes on
2 cores. Each figure below is what `.ci/run` printed at its end, on a clean clone, with an empty
environment but PATH, PDK_ROOT and PYTHON_EXE (`.ci/run` sets HOME to a new empty folder). The
2-core runs were started under `taskset -c`, which `nproc` and the project's worker pools follow.

## Runs

| run | commit | cores | wall minutes | CPU minutes | exit | verdicts |
| --- | --- | --- | --- | --- | --- | --- |
| before, 8 cores | f2f5adc | 8 | 40.0 | 105.4 | 0 | cml OPEN, chain16 OPEN |
| before, 2 cores | f2f5adc | 2 (cores 0 and 1) | 66.0 | 107.0 | 0 | cml OPEN, chain16 OPEN |
| after, 8 cores | e21a5ab | 8 | 9.6 | 34.5 | 0 | cml OPEN, chain16 OPEN |
| after, 2 cores | e21a5ab | 2 (cores 2 and 3) | 16.1 | 28.0 | 0 | cml OPEN, chain16 OPEN |
| detection at four dies, 8 cores | 127c343 | 8 | 12.1 | 68.7 | 0 | cml OPEN, chain16 OPEN |
| detection at four dies, 8 cores | bf78bec | 8 | 11.4 | 66.1 | 0 | cml OPEN, chain16 OPEN |
| detection at four dies, 2 cores | bf78bec | 2 (cores 0 and 1) | 41.5 | 79.4 | 0 | cml OPEN, chain16 OPEN |
| cml_latch and the pair check, 8 cores | 4de7ce8 | 8 | 17.0 | 95.8 | 2 | cml FAIL (faults), chain16 OPEN |
| cml_latch and the pair check, 8 cores | e70c47d | 8 | 15.5 | 90.1 | 0 | cml OPEN, chain16 OPEN |
| cml_latch and the pair check, 2 cores | e70c47d | 2 (cores 0 and 1) | 40.3 | 76.7 | 0 | cml OPEN, chain16 OPEN |
| bcs at the ff dies, 8 cores | de2c8da | 8 | 18.2 | 104.3 | 0 | cml OPEN, chain16 OPEN |
| bcs at the ff dies, 2 cores | 164ad3a | 2 (cores 0 and 1) | 43.3 | 82.0 | 0 | cml OPEN, chain16 OPEN |
| Liberty, Verilog and datasheets, 8 cores | ad0cfe2 | 8 | 32.7 | 192.2 | 0 | cml OPEN, chain16 OPEN |
| Liberty, Verilog and datasheets, 2 cores | 1a3ac24 | 2 (cores 0 and 1) | 90.5 | 173.6 | 0 | cml OPEN, chain16 OPEN |
| one output-edge measurement, 8 cores | d47f2f1 | 8 | 28.6 | 170.1 | 0 | cml OPEN, chain16 OPEN |
| the routed block, 8 cores | 02ecae1 | 8 | 32.6 | 187.5 | 0 | cml OPEN, chain16 OPEN |
| the routed block, 2 cores | 255830d | 2 (cores 0 and 1) | 105.3 | 201.8 | 0 | cml OPEN, chain16 OPEN |
| the routed block, 8 cores | c6a5bc0 | 8 | 34.0 | 196.2 | 0 | cml OPEN, chain16 OPEN |
| one reader of the pairs, 8 cores | 58899b2 | 8 | 39.0 | 216.0 | 0 | cml OPEN, chain16 OPEN |
| the latch's hold, 8 cores | cb2ee0a | 8 | 15.9 | 92.9 | 0 | cml OPEN, chain16 OPEN |
| the latch's hold, 2 cores | cb2ee0a | 2 (cores 0 and 1) | 44.9 | 86.1 | 0 | cml OPEN, chain16 OPEN |

The first seven runs are of 2026-12-20, all on this project's machine. CPU minutes are user plus system time
of every process the run waited for (`/usr/bin/time -v`; `.ci/run` of e21a5ab prints the same
count itself). The machine was not idle throughout. Beside the 8-core run of f2f5adc, from its
start, went single-core ngspice runs, a build of the cells, the benches' bad-input cases and
`signoff sim` runs of the detector bench on up to six cores. Beside the 2-core run of f2f5adc, on
cores 2 to 7, went the 2-core run of e21a5ab for its 16 minutes, a signoff run of the spec and
faults checks on five cores for 9 minutes, and single-core ngspice runs. The 2-core run of e21a5ab
had only the other 2-core run beside it. The 8-core run of e21a5ab had the machine to itself.
Beside the run of 127c343 went one single-core `signoff sim` run of a bench case for some 20 s.
The 8-core run of bf78bec had the machine to itself; beside its 2-core run went nothing but
editing.
The last five runs are of 2026-12-21. Beside the run of 4de7ce8 went the pair check's unit tests
for some seconds; the runs of e70c47d, de2c8da and 164ad3a had nothing beside them but editing
(164ad3a changes only documents of de2c8da). The run of 4de7ce8
failed in the faults check: the pair check printed the word of pair_leg_long's `says` in its
report of each passing pair too, and signoff holds a fault caught only when the word is new.
Lock is N/A in a clone, which has no ../shared beside it.
The run of ad0cfe2 (2026-12-21) had nothing beside it but editing. Its make detection took 13.8
minutes against 9.4 in the run of de2c8da with the same benches and dies, and its signoff-cml
8.0 minutes, of which the logic check of cml_buf and cml_latch and their arcs are new (logic 264 s,
arcs 62 s in its log). The run of 302dd0c before it was stopped by hand during make test-bench-cases, because its
characteriser unit tests still expected the specify polarity that 302dd0c had taken out.
The 2-core run of 1a3ac24 (reports only on top of ad0cfe2) had nothing beside it but editing.
Against the 2-core run of 164ad3a, its unchanged steps also took longer: test-rust 2.0 against 1.3
minutes, test-bench-cases 2.5 against 1.6, make detection 46.0 against 26.4. The benches did not
change: the detector bench at ff, 1.08 V, 125 C, nominal sample, one thread each, took 58.8 s on
14dd016 and 57.6 s on 79d597c, run side by side on cores 2 and 4 (`signoff sim
signoff/detection.toml detector --corner ff_1p08V_125C --samples 0 -j 1`), both 119.58 mV. Its
make lib took 14.7 minutes, cml_latch 381 s at typ and 421 s at slow.

The run of 02ecae1 (2026-12-21) had nothing beside it but editing. Its block steps are short.
make block took 7 s (blocks/flow.py, OpenROAD's place and route, took 4.9 s in a run outside
CI on this machine), make test-block 8 s and make check-routed under 1 s. In its signoff-cml log the routed check took
13.3 s, and the new fault vdet_strap_removed 36 s of the faults check's 160.8 s (its build, make
block in a copy, 7 s). make detection took 13.6 minutes, against 12.0 in the run of d47f2f1 with
the same benches.

The 2-core run of 255830d (2026-12-21; 28478da and 255830d change the block flow's code but not
its output, and reports/routed.md held) had nothing beside it but editing and, for some seconds
on core 4, blocks/gds_pairs.py on the six pairs. It took 105.3 minutes, past the project's 100
for 2 cores and inside CI's 120. make detection took 55.9 minutes of it, against 46.0 in the
2-core run of 1a3ac24 with the same benches, and signoff-cml 22.2 against 18.7, of which the
routed check, cml_fill's drawn checks and the fault vdet_strap_removed are new.

The 8-core run of c6a5bc0 (reports and pending only on top of 255830d) had nothing beside it but
editing. It took 34.0 minutes, signoff-cml 7.9 and make detection 14.5 of them.

The 8-core run of 58899b2 (one reader of the symbolic cells' pairs in blocks/; reports/routed.md
held) had nothing beside it but reading files. It took 39.0 minutes, signoff-cml 10.3 and make
detection 15.8 of them, against 7.9 and 14.5 in the run of c6a5bc0 an hour earlier with the same
checks and benches, so 39.0 sits just inside the project's 40.

The runs of cb2ee0a (2026-12-21; the latch hold bench, cml_latch's four-finger hold pair and its
views) had nothing beside them but editing; the 2-core run began after the 8-core one ended. They
took 15.9 minutes on 8 cores and 44.9 on 2. The new step make latch-hold took 0.3 and 0.8
minutes, and the latch hold rows run inside signoff-cml at typ and slow. The steps that did not
change took much less time than in the runs before, make detection 6.0 minutes on 8 cores against
15.8 for 58899b2 and 21.5 on 2 cores against 55.9 for 255830d, with the same benches and as many
runs, and the CPU minutes of the whole run fell from 216.0 to 92.9. So the machine that ran these
differs from the one that ran the earlier runs, and the 2-core figure on a machine like that one
is not measured.

## Step minutes

| step | before, 8 | before, 2 | after, 8 | after, 2 | detection, 8 | detection, 8 | detection, 2 | latch, 8 | latch, 8 | latch, 2 | bcs, 8 | bcs, 2 | liberty, 8 | liberty, 2 | output edge, 8 | routed block, 8 | routed block, 2 | routed block, 8 | shared reader, 8 | latch hold, 8 | latch hold, 2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| apt packages, tools, python, rust | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make test | 39.9 | 66.0 | 9.6 | 16.1 | 12.1 | 11.4 | 41.5 | 17.0 | 15.5 | 40.3 | 18.2 | 43.3 | 32.7 | 90.5 | 28.6 | 32.6 | 105.3 | 34.0 | 39.0 | 15.9 | 44.9 |
| make test-rust | 0.4 | 1.5 | 0.5 | 1.3 | 0.3 | 0.3 | 1.2 | 0.4 | 0.5 | 1.4 | 0.4 | 1.3 | 0.6 | 2.0 | 0.6 | 0.8 | 1.8 | 0.6 | 0.6 | 0.3 | 0.9 |
| make test-checks | 2.1 | 2.1 | 1.3 | 1.3 | 1.0 | 0.9 | 1.4 | 1.3 | 1.3 | 1.7 | 1.5 | 1.6 | 1.6 | 2.2 | 1.5 | 1.8 | 2.3 | 1.5 | 1.9 | 0.8 | 1.1 |
| make test-removal | 5.6 | 20.6 | 0.4 | 0.9 | 0.4 | 0.3 | 0.9 | 0.4 | 0.4 | 0.8 | 0.4 | 0.9 | 0.4 | 1.2 | 0.5 | 0.5 | 1.4 | 0.5 | 0.5 | 0.3 | 0.6 |
| make cells | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.1 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.4 | 0.2 | 0.2 | 0.3 | 0.2 | 0.2 | 0.1 | 0.2 |
| make check-template | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make check-pairs |  |  |  |  |  |  |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make test-interop | 0.2 | 0.1 | 0.2 | 0.2 | 0.2 | 0.1 | 0.1 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.4 | 0.4 | 0.4 | 0.5 | 0.4 | 0.4 | 0.4 | 0.2 | 0.2 |
| make test-readers | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| make test-benches | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.0 |
| make test-bench-cases | 0.4 | 0.3 | 0.3 | 0.5 | 0.5 | 0.4 | 1.0 | 0.6 | 0.6 | 1.1 | 0.6 | 1.6 | 0.8 | 2.5 | 1.0 | 1.1 | 2.8 | 1.0 | 1.0 | 0.5 | 1.2 |
| make extract |  |  |  |  |  |  |  |  |  |  |  |  | 0.0 | 0.1 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 | 0.0 | 0.0 |
| make lib |  |  |  |  |  |  |  |  |  |  |  |  | 4.4 | 14.7 | 4.1 | 4.8 | 15.2 | 4.2 | 4.9 | 2.3 | 7.9 |
| make verilog |  |  |  |  |  |  |  |  |  |  |  |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make test-char |  |  |  |  |  |  |  |  |  |  |  |  | 2.2 | 2.0 | 1.6 | 2.4 | 2.2 | 2.4 | 2.4 | 1.1 | 1.0 |
| make datasheets |  |  |  |  |  |  |  |  |  |  |  |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make block |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| make test-block |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.1 | 0.2 | 0.1 | 0.2 | 0.1 | 0.1 |
| make check-routed |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make bench-sims | 4.0 | 3.2 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| make lock | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make signoff-cml | 26.7 | 37.7 | 6.4 | 11.5 | 3.5 | 3.5 | 9.8 | 5.1 | 4.6 | 10.4 | 5.0 | 10.7 | 8.0 | 18.7 | 6.4 | 6.3 | 22.2 | 7.9 | 10.3 | 3.6 | 9.1 |
| make signoff-chain16 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make test-hand | 0.2 | 0.1 | 0.2 | 0.2 | 0.2 | 0.1 | 0.1 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.3 | 0.3 | 0.1 | 0.1 |
| make check-sharing | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| make detection |  |  |  |  | 5.9 | 5.6 | 26.7 | 8.5 | 7.4 | 24.2 | 9.4 | 26.4 | 13.8 | 46.0 | 12.0 | 13.6 | 55.9 | 14.5 | 15.8 | 6.0 | 21.5 |
| make latch-hold |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.3 | 0.8 |

Minutes are to one decimal; 0.0 is under 3 seconds. The detection columns are of 127c343 and
bf78bec (8 cores), and of bf78bec (2 cores); the latch columns of 4de7ce8 and e70c47d (8 cores),
and of e70c47d (2 cores); the bcs columns of de2c8da (8 cores) and 164ad3a (2 cores); the liberty columns of
ad0cfe2 (8 cores) and 1a3ac24 (2 cores); the output edge column of d47f2f1 (8 cores), which had
nothing beside it but editing; the latch hold columns of cb2ee0a (8 and 2 cores). The steps of e21a5ab run in a new order: the
hand checks and the sharing report come after the signoff runs, whose folders they read, and
bench-sims is gone.

## Characterisation, per cell and corner

What `char/characterise.py` printed for each cell in make lib of the runs of ad0cfe2 (8 workers)
and 1a3ac24 (2 workers):

| cell | typ, 8 (s) | slow, 8 (s) | typ, 2 (s) | slow, 2 (s) |
| --- | --- | --- | --- | --- |
| cml_buf | 7.8 | 11.5 | 40.0 | 36.0 |
| cml_latch | 104.4 | 134.2 | 381.1 | 420.9 |
| swing_det | 1.1 | 1.4 | 1.2 | 1.2 |
| bias_ref, det_load, cml_tap, cml_end | 0.0 | 0.0 | 0.0 | 0.0 |

cml_buf is 25 runs a corner. cml_latch is 50 runs of its transparent and clock arcs and 36
bisections of setup and hold, each of 9 steps and 3 runs that bracket it, 482 runs a corner.

## What changed

The repair of detection at the fast corner (de2c8da) runs the two ff dies of `make detection`
with the kit's bcs resistors and capacitors, and starts each fine ramp of the detector bench from
the no-leak operating point, with a rise at the coarse rate and a hold of 200 ns. The runs are as
many as before, 93 of the detector bench and 62 of det_load, and `make test-bench-cases` has one
case more, on the extracted cells. `make detection` took 9.4 minutes on 8 cores, against 7.4 and
8.5 in the runs of step 3, and 26.4 minutes on 2 cores, against 24.2. In a scratch run of the
deck of the bench case detector_stream_bound_reached with its bound put back at 20000 time steps
(schematic, typ, 2026-12-21), each leg's coarse ramp took 260 steps and its fine ramp 729, of which
the rise and hold take at least 389 at the largest step of 1 ns, and the stream took 1785.
`.ci/run` took 18.2 minutes on 8 cores and 43.3 on 2, within the 40 and 100 minutes the project
holds itself to.

Step 3 (4de7ce8, e70c47d) added cml_latch to the cells that signoff's drc, lvs, pex, lef, abutment
and original judge, the pair check (`make check-pairs`, under 3 seconds) and the planted fault
pair_leg_long, whose copy builds cmlgen and the cells again. The cells' signoff run took 4.6 and
5.1 minutes on 8 cores, against 3.5 before, and 10.4 on 2 cores, against 9.8. `make detection`,
whose runs did not change, took 7.4 and 8.5 minutes on 8 cores, over the 8 minutes allowed for it
in the second; the same runs took 5.6 to 7.5 minutes on 2026-12-20 (7.5 in a run of e99de07,
which changed only documents and is not listed above). `.ci/run` stays within the 40
minutes the project holds itself to on 8 cores and the 100 on 2.

| step | before | after |
| --- | --- | --- |
| the planted fault detector_pulldown_removed | its row, detector_excursion, ran the detector bench on 30 mismatch samples one after another: 1147 s of the faults check (8 cores) and 1117 s (2 cores) | its own row, detector_excursion_nominal, runs the bench at each corner's nominal sample: faults check 95 s (8 cores) and 81 s (2 cores) |
| the detector bench, one run | a leak ramp from none, 50 uS a microsecond, to 1 mS; 59.1 s a run | a coarse ramp locates the trip and a fine ramp at the old rate crosses it from an operating point just below, with the stream's sources flat; 25.9 s a run |
| the removal run | 60 checks, each running the whole suite of 188 tests until its first failure; 337 s on 8 cores | each removal runs only the cases that name its check (1 to 17), the unmodified copy's suite in parallel chunks; 60 checks, 24 s on 8 cores |
| bench-sims | the detector and sharing benches simulated once more for the hand checks | the hand checks and the sharing report read the runs of the cells' signoff run |

The repair of detection on every die (127c343) added `make detection`: 93 runs of the detector
bench (slow and the two ff dies, nominal and 30 samples each) and 62 of the det_load bench (the
two ff dies), 5.9 minutes on 8 cores, within the 8 minutes allowed for them. The same change made
the cells' signoff run faster, 6.4 to 3.5 minutes, although each detector run grew: ngspice now
uses KLU, where Sparse 1.3 had ordered some mismatch samples' matrices with ten times the fill-in.
Together the new and changed steps added 2.5 minutes to `.ci/run`, 9.6 to 12.1 minutes. On 2
cores the detection runs take 26.7 minutes and `.ci/run` of bf78bec 41.5, within the 100 the
project holds itself to.

| part | before (e21a5ab) | after (127c343) |
| --- | --- | --- |
| the detector bench's data stream | 32 bits, 16 ns, steps of at most 20 ps | 127 bits, 63.5 ns, steps of at most 50 ps |
| the detector bench's leak ramps | steps of at most 2 ns | steps of at most 1 ns |
| the linear solver | Sparse 1.3, ngspice's default | KLU (signoff/cml.toml, `[spice]`) |
| the detection runs | none | `make detection`, 5.9 minutes on 8 cores |

In the faulted runs of f2f5adc, samples 8, 9, 22 and 28 gave no value, and so the fault did not
count as caught. In each, the bench stopped with FLAG set with no leak on pol 0. The patch takes
MN_N out of every swing_det, the replica's four included, so each of the replica's remaining four
devices carries twice its design current at 8 ITREF. VTEST rises by some S log10(2), and on pol 0,
where all sixteen watched P legs sit low, the sixteen fault-free detectors draw past det_load's
trip in those samples. With the top of 1 mS the slow corner's nominal run gave no value either:
the leak pulled the N leg down by 287 mV only, under the 300 mV that a lower bound needs. The sweep
now reaches 2.5 mS, the campaign's 400 Ohm leak. In the runs of e21a5ab the fault prints 511.7 mV
at typ and 383.3 mV at slow, each a lower bound past the 150 mV limit, so it is caught at both
corners in every run.

## The detector bench, one run

Whole-process figures of `ngspice -b run.sp` in a copy of the nominal typ run's folder as signoff
left it (deck, cells.spice and .spiceinit), old deck of f2f5adc against the deck of e21a5ab on the
same extracted cells, 5 counted runs of each after one warm-up, in turn, pinned to core 6,
2026-12-20, while the 2-core run of f2f5adc went on on cores 0 and 1:

| deck | wall s (min / median / max) | excursion_mv, every run | false_flags, every run |
| --- | --- | --- | --- |
| f2f5adc | 50.8 / 59.1 / 63.9 | 99.7497 | 0 |
| e21a5ab | 24.5 / 25.9 / 34.6 | 99.7473 | 0 |

The ratio of the pairs' wall times was 1.71 / 2.27 / 2.61. Of the old run, the two ramps took
about 22 s and the 16 ns stream at steps of at most 5 ps about 23 s. The new deck keeps the fine
ramp at 50 uS a microsecond, so FLAG lags it as it lagged the old ramp. Flat stream sources drop
some 175 breakpoint steps from each ramp, and the stream's steps are bounded at 20 ps, its edge
time. Its figures against the old deck's, from the cells' signoff runs of the 8-core runs above
(the 2-core runs gave the same):

| figure | f2f5adc | e21a5ab |
| --- | --- | --- |
| excursion_mv, typ nominal | 99.750 | 99.747 |
| excursion_mv, slow nominal | 126.459 | 126.460 |
| excursion_mv, 30 samples at typ | 84.337 to 136.931 | 84.334 to 136.928 |
| largest change of one sample | | 0.199 (sample 17), all others under 0.004 |
| false_flags | 0 in every run | 0 in every run |

For the old method's own spread, its deck was run on the nominal typ cells with the ramp's largest
step at 1.5, 2 and 2.5 ns. It gave 100.22, 99.75 and 100.24 mV, because the figure is read where
FLAG crosses half of VTEST, in the middle of the comparator's flip. In sample 17 the operating
point at 0.8 of the coarse leak came out with FLAG set, so the fine ramp started from 0.6 of it.

## Earlier runs

`.ci/run` on clean clones, nproc 8: commit 04f082f (2026-12-20), make test 36.1 minutes; 58e5ff1
(2026-12-20), 6.0 minutes; 73365e2 (2026-12-20), 3.4 minutes; a377c06 (2026-12-19), 1.4 minutes.

## The views tests, one run each

Whole-process figures, 5 counted runs after one warm-up, 2026-12-20, nproc 8, on the working tree
that became commit 58e5ff1 (lef/ as committed in ba48342, unchanged since); wall seconds as
minimum / median / maximum:

| command | wall s (min / median / max) |
| --- | --- |
| `$PYTHON_EXE tests/interop/run.py --site lef/cml_site.lef --lef lef/cml_buf.lef --lef lef/cml_end.lef --lef lef/cml_tap.lef --work DIR` (both OpenROAD phases) | 1.335 / 1.413 / 1.918 |
| `$PYTHON_EXE tests/readers/lef_readers.py lef/*.lef` (KLayout and Magic) | 0.447 / 0.602 / 0.639 |

## cmlgen cell, per cell

Whole-process figures of `target/release/cmlgen cell cells/CELL --out DIR` (DIR a scratch
folder; release build of commit 73365e2, which also reads and compares the hand CDL), 5 counted
runs after one warm-up each, 2026-12-20, nproc 8, while a CI run was going on the same machine;
wall seconds as minimum / median / maximum:

| cell | wall s (min / median / max) |
| --- | --- |
| cml_buf | 0.007 / 0.008 / 0.008 |
| cml_tap | 0.004 / 0.005 / 0.005 |
| cml_end | 0.004 / 0.006 / 0.007 |

# narrowswing-tiler

A library of CMOS current-mode logic (CML) cells for the IHP SG13G2 kit, and a tiler that builds
a macro from them. The macro sits beside an LNA, so its supply current stays flat; every gate output
carries a swing detector that flags the defects a stuck-at test misses. Cells are drawn from
symbolic descriptions on a fixed template by a compactor and a pair-aware router written in Rust,
checked by the project's own KLayout checks, and signed off by `signoff`.

## Two commands

    make         # builds cmlgen, the site and every cell built so far, and prints where the views are
    make test    # the Rust and Python tests, the template check's removal run, the cells,
                 # the own checks, the benches' tests and bad inputs, the extracted netlists,
                 # the Liberty measured again, the Verilog from the committed Liberty, the
                 # characteriser's tests and second simulation, the datasheets' check,
                 # the routed block and its tests, signoff lock, both signoff runs (cells and chain16), the hand checks and the
                 # sharing report on the cells' run, the detector and det_load benches at three
                 # more dies, cml_latch's hold bench at the two ff dies, and prints signoff/pending

`make test` fails when any step fails or when a signoff run ends SIGNOFF FAIL or SIGNOFF ERROR.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed, with its reason, in signoff/pending. The signoff logs stay in build/
(build/signoff-cml.log, build/signoff-chain16.log; each tool's own in build/signoff/NAME/).

Other targets: `make check-template` and `make check-pairs` (the template and pair checks over the built cells, both in `make test`), `make lef-commit`
(copies the built LEF into lef/, the committed views that signoff's `rebuilt` holds equal to the
built ones), `make lib-commit` (copies the Liberty measured into build/lib to lib/ and writes
verilog/, the datasheets and their pictures again, all to be committed; char/README.md), `make sharing-report` (writes reports/sharing.toml from the last cells' signoff run,
to be committed), `make detection-report` (writes reports/detection.md from the last detection
runs, to be committed), `make block` (the routed block, blocks/README.md, in `make test`),
`make sampler` (writes blocks/sampler.v from the symbolic cells, to be committed),
`make routed-report` (writes reports/routed.md from the last `make block`, to be committed) and
`make clean`. `.ci/run` installs what the build uses, runs `make test` with
an empty HOME, and prints each step's minutes and the CPU minutes of the whole run, the figures of
reports/ci-time.md.

## Tools the project needs

- `signoff`, the project's sign-off tool: it judges what the project built and builds nothing.
- the IHP SG13G2 kit, found through `$PDK_ROOT/ihp-sg13g2`;
- ngspice, KLayout (with its Python module, `klayout.db`), Magic and netgen, which signoff drives;
- OpenROAD, which places and routes the block (blocks/) and runs the interop test;
- Yosys and Icarus Verilog (iverilog, vvp), which read the Verilog models in the characteriser's
  tests;
- Rust (cargo, through rustup) for cmlgen;
- Python 3 with klayout and numpy for the own checks and the characteriser (`make PYTHON=...`
  picks the interpreter; by default the one in `$PYTHON_EXE`, else `python3`);
- GNU make, a C compiler for cargo's linker, and patch, which signoff uses to plant faults.

## Repository

As it stands after step 5b of the plan; what a later step brings is marked so.

    README.md  Makefile  Cargo.toml  .ci/run
    tech/template.toml            the template in numbers: tracks, cell height, rails, well
    crates/                       rules, compactor, router, cmlgen (the tiler comes in step 5)
    cells/CELL/                   CELL.sym.toml (symbolic cell), CELL.cdl (hand schematic),
                                  README.md (the datasheet, its top generated from lib/) and
                                  CELL.png: cml_buf, cml_tap, cml_fill, cml_end, bias_ref,
                                  swing_det, det_load and cml_latch so far; a cell not
                                  built yet holds only its README, with its requirements;
                                  cells/README.md says how to add a cell (no list to edit)
    checks/                       the template and pair checks (KLayout Python); detectors in
                                  step 5
    benches/                      SPICE benches: cml_buf's and cml_latch's sizing, the review run, detector,
                                  det_load, sharing (with the replica and row includes) and
                                  cml_latch's hold, the
                                  hand checks (hand/), the sharing and detection reports'
                                  writers, the chain of four for the Liberty's second
                                  simulation; proof,
                                  versus and detectors come in step 6
    doc/                          descriptions of parts not built yet (the tiler) and the
                                  project's own design-review cases
    char/                         the characteriser, the Verilog and datasheet writers (Python)
    blocks/                       the routed block: its netlist's writer, the OpenROAD flow, the
                                  DEF to GDS merge and the pair measure (blocks/README.md)
    lef/                          committed LEF views (make lef-commit)
    lib/                          committed Liberty at typ and slow (make lib-commit)
    verilog/                      committed Verilog models, generated from lib/
    signoff/                      cml.toml (the cells), detection.toml (the cells at two ff dies
                                  more, with bcs resistors and capacitors), chain16.toml (the
                                  macro), their locked limits, and pending
    reports/                      review.md (the design-review findings and what covers each),
                                  ci-time.md (CI's measured step times), sharing.toml (the
                                  sharing bench's limit, which the tiler reads), detection.md
                                  (the detector and det_load figures at four dies), routed.md
                                  (the routed block's pairs against the router's limit)
    tests/checks/ tests/cases/    the own checks' tests and their cases
    tests/benches/                the benches' tests and their bad-input cases' runner
    tests/char/                   the characteriser's tests, its cases' runner and the second
                                  simulation
    tests/blocks/                 the block flow's, the merge's and the pair measure's tests
    tests/faults/                 planted faults, applied by signoff to a copy of the project

Still to come: tiles/ (chain16, sreg8; step 5 and 8), campaign/ (step 7) and
reports/campaign.md (step 7).

# Own checks

KLayout Python (`klayout.db`), independent of the Rust that draws the cells. Run with the tools'
Python (`$PYTHON_EXE`); each prints one line per file (`NAME ok`) or per fault, then
`CHECK: N files, M faults`, and exits non-zero on any fault. Every fault names the file, the cell,
the layer and the place in um, with a tag in brackets. A missing or unreadable input is a fault,
never a skip.

| file | job |
| --- | --- |
| `kit.py` | the kit's layer numbers by name (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`) and rule values (`.../drc/rule_decks/sg13g2_tech_default.json`, `drc_rules`); shared by the checks |
| `lef.py` | a small LEF reader: SITE and MACRO sections (SIZE, SITE, SYMMETRY, CLASS, ORIGIN, FOREIGN), a MACRO's PIN sections (name, DIRECTION, USE, SHAPE, ANTENNA statements, PORT with LAYER and RECT) and OBS (LAYER, RECT); any other statement in them is a problem |
| `template.py` | the template check, below |
| `pairs.py` | the pair check, below |

## template

    $PYTHON_EXE checks/template.py [--template tech/template.toml] [--macro] [--lef FILE.lef ...]
                                   [--sym FILE.sym.toml ...] GDS ...

`--lef` takes the LEF files that follow it (names ending `.lef`), `--sym` the symbolic cells
(names ending `.sym.toml`); the first other name starts the GDS files. `--macro`: the GDS files are
macros, a whole number of rows, alternately flipped; it takes no `--sym`.

Reads: `PDK_ROOT` (the kit's layer properties and rule table), `tech/template.toml` (track pitches,
height in tracks, width step, site, symmetry, outline layer, the rails and which of them a cell
may end, the pin layer, the NWell's top line), GDS files with one top cell each (hierarchy
flattened), optionally cell, site and macro LEF files, and the cells' symbolic cells
(`cells/CELL/CELL.sym.toml`, `make check-template` gives every built cell's): of each, only `cell`
and `ends`, the rails the cell ends. The symbolic cell is the designer's statement, the file cmlgen
draws from, not anything cmlgen computes; a cell whose symbolic cell is not given ends no rail.

Every distinct check has its own tag, so that a test can say which one fired. Fails (tag) when:
- `kit`: `PDK_ROOT` unset, `$PDK_ROOT/ihp-sg13g2` missing, a kit file missing, a layer name missing
  from the layer properties, or a rule key (`V1_a`, `V1_c1`, `M1_d`, `grid`, `Vn_a`, `Vn_c`,
  `Vn_c1`, `Mn_b`, and the spacing rule of a `may_end` rail's layer: `M1_b` on Metal1, `Mn_b` on
  Metal2 to Metal5) missing from the table;
- `template:missing`, `template:toml`: the template file is missing, or not readable TOML;
  `template:key`: a key it needs is missing or not of its kind (one fault per key, the
  `well.nwell_top_um`, `grid.v_track_um` and `pins.layer` among them); `template:rails`: no
  `[[rail]]` table; `template:net`: no rail for one of VDD, VSS, VBN, VTEST, VDET;
  `template:pins`: `pins.layer` is not Metal2, the metal under Via2 (the pin access rule below
  reaches pins through Via2 from Metal3); `template:may-end`: a rail's `may_end` is not true or
  false, or is true on a layer other than Metal1 to Metal5, whose spacing rule the check knows;
- `sym:missing`, `sym:toml`, `sym:key`: a symbolic cell missing, not readable TOML, or with no
  `cell` name or an `ends` that is not a list of net names; `sym:twice`: a second symbolic cell
  of one cell; `sym:no-gds`: a symbolic cell of a cell with no GDS (with an outline) among the
  inputs; `sym:ends`: `ends` names a net whose rail the template does not mark `may_end`, or a
  net with no rail (the cell's rail of that net is then judged as any other);
- `input:missing`, `input:format`, `input:unreadable`, `input:top-cells`: a GDS missing, not a
  GDSII stream, unreadable, or not exactly one top cell;
- `outline:missing`, `outline:boxes`, `outline:origin`: no shape on `prBoundary.boundary`, not one
  box, or not at (0, 0);
- `height:cell`: a cell not `height_tracks x h_track_um` tall; `height:macro`: a macro not a whole
  number of rows;
- `width:step`: not a whole number of `width_step_um`;
- `rail:NET:missing`: no full-width band of the rail's `LAYER.drawing` containing its track;
  `rail:NET:centre`: the band not centred on the track; `rail:NET:width`: centred but not the
  template width; `rail:NET:label`: no NET label on `LAYER.text` on it; `rail:NET:extra-label`:
  another net's label on it; `rail:NET:pin`: no `LAYER.pin` shape on it. Tracks are those of an
  unflipped cell; in a macro each row is taken in the orientation that fits it better (a flipped
  row has track `height_tracks - t`, so VBN stays on track 5);
- a rail the cell ends (architecture, section 3, Modes; design review DR4: a det_load ends its
  VDET group, its VDET reaching its left edge only): a rail the template marks `may_end = true`
  and the cell's symbolic cell lists in `ends`. Its `LAYER.drawing` runs along its track from the
  left edge without a break to x = E, and the checks above (centre, width, label, pin) are made
  on 0 to E. `rail:NET:left`: nothing of the layer on the track at the left edge;
  `rail:NET:end-near`: E nearer the right edge W than the layer's spacing S (the kit's `Mn_b` on
  Metal3, 0.21 um; `M1_b` on Metal1), where the next cell's rail begins at W (a rail that reaches
  the right edge among them); `rail:NET:end-short`: E short of W - S, where the template says
  the rail stops and cmlgen draws it. So E = W - S: at least S short of the right edge for the
  next cell's sake, and no shorter than the template's statement (the cases ends_near_5nm,
  ends_at_spacing, ends_short_5nm). Every rail a cell does not end, and every rail
  not marked `may_end`, is judged full width as above (`rail:NET:missing`; the cases
  ends_not_listed, ends_no_sym, ends_template_unmarked). In a macro no rail is ended;
- `vbn-metal1:side`, `vbn-metal1:size`, `vbn-metal1:pin` (design review DR2): a Metal1 shape of
  the VBN net that touches a side of the cell (x = 0 or x = W), is larger than one via landing, or
  overlaps a `Metal1.pin` shape; `vbn-metal1:label`: a VBN label on `Metal1.text` anywhere. The
  net is found by connectivity: from every VBN label on a `MetalN.text` layer, through overlapping
  shapes of Metal1 to Metal5 and Via1 to Via4, not by labels on Metal1. Each message names VBN;
- `outside:left`, `outside:right`, `outside:top`, `outside:bottom`, `outside:nwell` (design review
  DR11): a shape or text on any layer in the GDS (named by the kit's layer properties or not)
  crosses the outline; one fault per layer and edge, naming the layer and how far past in um. A
  shape ending on an edge is inside. Nothing crosses the left and right edges. Across the top and
  bottom edges only the rail the template puts on that edge may, with its landings, by at most half
  the rail's width (0.13 um today): shapes on `Metal1` to `Metal5` (drawing, pin, text) and `Via1`
  to `Via4` (drawing) that belong to the net of the rail's shapes crossing that edge, through the
  routing stack. `NWell.drawing` may reach up to `well.nwell_top_um` from a cell's bottom
  (`outside:nwell` past it; today 4.20, the top edge). In a macro the rows alternate flipped from
  an unflipped bottom row: VSS on the bottom edge, VDD on the top edge for an odd row count and VSS
  for an even one; NWell may pass the macro's top only when the top row is unflipped, by
  `nwell_top_um` less the cell height. Inside a macro only its outline is judged;
- `lef:missing`, `lef:syntax`, `lef:empty`, `lef:no-gds`: a LEF missing, a section not closed or a
  statement not readable (inside a SITE, MACRO, PIN, PORT or OBS, any statement the reader does
  not read; a RECT not four numbers, without area, or under no readable LAYER; an END that closes
  nothing), a file with no MACRO and no SITE of the template's site, or a MACRO with no GDS of
  that name among the inputs;
- `lef-size:missing`, `lef-size:differs`: a MACRO without SIZE, or one that differs from its GDS
  outline;
- `lef-site:other`, `lef-site:undefined`: a cell MACRO's SITE is not the template's site
  (`CmlSite`), or no LEF given defines it (a macro checked with `--macro` is a block and needs no
  site);
- `site:no-size`, `site:size`, `site:symmetry`, `site:class`: the site has no SIZE, is not
  `width_step_um` BY the cell height, its SYMMETRY is not the template's (`Y`), or its CLASS is
  not CORE;
- `lef-rect:duplicate`: the same RECT (either pair of opposite corners) twice on one layer in one
  MACRO's OBS, or twice in one PIN (over all its PORTs); one fault per such RECT, with the count;
- `lef-outline:left`, `lef-outline:right`, `lef-outline:top`, `lef-outline:bottom` (design review
  DR11, for a cell LEF): a RECT of a PIN or the OBS crosses the outline (0, 0) to (SIZE), each
  RECT moved by the MACRO's ORIGIN as a placement moves it. A RECT ending on an edge is inside.
  Nothing crosses the left and right edges. Across the top and bottom edges only the PIN shapes
  of the rail the template puts on that edge (VDD's on top, track 10; VSS's at the bottom, track
  0) may, by at most half the rail's width (0.13 um today); an OBS RECT never. One fault per layer
  and edge, naming the RECT that reaches farthest past and how far;
- `pin-access:count` (architecture, section 4a, for a cell LEF): a signal pin (USE SIGNAL or
  CLOCK, or no USE, which LEF takes as SIGNAL) reachable from Metal3 at fewer than two distinct points; the
  fault names the pin and the points found. A point is a column x = c x `v_track_um` and a
  Metal3 track y = k x `h_track_um` where: k is not the track of a `[[rail]]` on Metal3; a Via2
  of side `Vn_a` fits inside one of the pin's RECTs on `pins.layer` with `Vn_c` on its two sides
  and `Vn_c1` on its ends along the RECT's longer direction (a square RECT: either way); and the
  Metal3 landing about it, `Vn_a + 2 x Vn_c1` along x by `Vn_a + 2 x Vn_c` along y, lies inside
  the outline and at least `Mn_b` (straight-line distance, corner to corner included) from every
  Metal3 RECT of the MACRO that is not the pin's own (other pins, the rails, OBS). With the kit
  as installed: a 0.19 um via, its landing 0.29 x 0.20 um, 0.21 um clear; a vertical pin 0.20 um
  wide on a column reaches a track when it runs 0.145 um past the track on both sides;
- `pin-access:pair`: a signal pin X and a signal pin X_N of the same MACRO (the legs of a pair,
  A and A_N, Y and Y_N) reachable at different sets of Metal3 tracks. A single pin, whose name
  has no partner (bias_ref's IREF), is held to `pin-access:count` only (the cases
  pin_access_single_pin and pin_access_single_pin_short);
- `lef-ends:NET:left`, `lef-ends:NET:stop` (for a cell LEF whose GDS ends the rail NET from its
  left edge): the PIN NET's RECTs on the rail's layer that cross its track, moved by ORIGIN, do
  not reach x = 0 (or there are none); or they run from x = 0 without a break to other than the
  GDS rail's end E, or one of them reaches past it. The LEF pin stops where the GDS rail does.

A block's LEF (`--macro`) is judged for SIZE and duplicate RECTs only: its rows' rails are not
those of one cell.

One via landing is the Metal1 the generator draws for a Cont-plus-Via1 stack, from the rule table:
across, `V1_a + 2 x V1_c1`; along, `M1_d` divided by that, at least as long as it is wide; both
rounded up to `grid`. With the kit as installed that is 0.19 + 2 x 0.05 = 0.29 um across and
0.09 / 0.29 = 0.3103, rounded up to 0.315 um along. A VBN Metal1 shape fails when its bounding
box's longer side is longer than the landing's longer side, or its shorter side longer than the
landing's shorter side.

## pairs

    $PYTHON_EXE checks/pairs.py [--template tech/template.toml] [--router crates/router/src/lib.rs]
                                [--sym FILE.sym.toml ...] GDS ...

`make check-pairs` gives every built cell's GDS and symbolic cell. Reads: `PDK_ROOT` (layer
numbers), the template's track pitches, the router's stated limit from the three constants
`PAIR_LENGTH_MISMATCH_NM`, `PAIR_VIA_MISMATCH` and `PAIR_PIN_ESCAPE_NM` in crates/router/src/lib.rs
(each must appear once as `pub const NAME: i64 = N;`), each GDS's one top cell, and from each
symbolic cell only its `cell` and its `[[pair]]` tables (`kind`, `p`, `n`, `pin`, `to` and a cross's
`drains`). Nothing of the router's code is run.

Each leg's net is found by connectivity (KLayout's LayoutToNetlist over Metal1 to Metal5 and Via1 to
Via4, named by the MetalN.text labels). Its metal becomes a graph of grid points, a point on a metal
where the net's merged shape covers it, joined along a metal where the shape covers the segment, and
between metals where a via cut of the net lies on the point. A device terminal is a Metal1 point on
the listed column within half a pitch of a Cont of the net. For a fan or a twist each leg is the
shortest path (length first, then vias) from its terminal on `to` to its pin on column `pin` (P) or
`pin + 1` (N), to the pin node farthest from the device, plus the pin's Metal2 beyond that node. For a
cross each leg runs from its gate on `to` to each of its `drains`, compared in the listed order. A
twist on a leg is a place where the legs cross on two metals with a via of that leg within one
pitch. Fails (tag) when:
- `length`: two corresponding paths differ by more than `PAIR_LENGTH_MISMATCH_NM` (the message
  names both lengths, P's first);
- `vias`: they differ in via count by more than `PAIR_VIA_MISMATCH`;
- `twists`: the legs count different numbers of twists;
- `adjacent`: a point of one leg's path (a cross: its path to the first drain) has no point of the
  other leg within one column and one track, and lies `PAIR_PIN_ESCAPE_NM` or farther from every pin
  shape of the pair and every Cont of its device terminals, where the legs part to reach them;
- `terminal`, `route`, `pin`, `net`: a leg with no contact on its column, a drain it does not reach,
  no Metal2 pin on its column, or a leg name that is not exactly one net;
- `input:missing`, `input:format`, `input:unreadable`, `input:top-cells`: as in the template check;
  `sym:missing`, `sym:toml`, `sym:key`, `sym:twice`; `sym:none`: a GDS whose cell has no symbolic
  cell, so no pair list; `sym:no-gds`: a symbolic cell whose cell has no GDS;
- `limit:missing`, `limit:parse`: the router's file missing, or a constant not found once;
  `template:missing`, `template:key`; `kit`.

Lengths run along the centre lines between grid points, so the check's lengths include the pins'
Metal2 that the router's own report leaves out: cml_buf's A is 2.16 um by `cmlgen` and 2.26 um here,
the 0.10 um being the pin's half width past its last track.

Tests: `$PYTHON_EXE -m unittest discover -s tests/checks -t .` from the repository root.
tests/checks/test_pairs.py draws its cells with klayout.db: a twist as cml_buf's (each leg 3.220
um by hand), passing with one twist on each leg; P's pin 0.24 um longer passes and 0.25 um longer
fails, and so does N's; a via missing on one leg; three vias against one; legs parted 1.01 um from
their devices fail and 0.99 um pass; a missing GDS, a GDS with no pair list, a garbled pair list, a
file that is not GDS, a router file without the constant or missing; and the same pair passing once
the router's stated limit is raised to 0.26 um, so the limit is read, not typed in. The planted
fault pair_leg_long (tests/faults/pair_leg_long.patch, a [[fault]] of signoff/cml.toml) runs
swing_det's P pin one track further after the router's own check; `make check-pairs` on the patched
copy must fail on `length`.

For the template check, each case
in `tests/cases/template/` (TOML: what it is, the fault tags it must raise, the cell drawn from the
template with what it changes, its LEF and symbolic cell files if any, and edits to a copy of the
template) is drawn into a temporary folder and checked; the tags printed, one per fault, must be
exactly the expected ones, as many of each. A case's `says`, if any, lists
texts that must each be in a fault line: where the check picks the farthest of several RECTs, or
lists what it found, the case names what it must print.

The removal run, `$PYTHON_EXE tests/checks/removal.py --known signoff/pending`, takes each check
of `template.py` out in turn (an `if` whose body emits a fault: its condition becomes False; a
fault-emitting statement under no such `if`: dropped) and runs, on a copy, only the cases that name
the check, that is whose `expect` holds a tag the check prints. A check's tag written with a
formatted part, such as `rail:{net}:width`, names every tag with one word in that place. The
unmodified copy first runs the whole suite, which must pass and must hold a test for every case.
For each check the run prints its function, tag and line, how many cases name it, and whether one
of them noticed. It exits 1 when a removal goes unnoticed (a check that no case names is
unnoticed) or is not decided within the time-out, unless the `--known` file lists the check's tag
in a row `review:template_removal:TAG  reason`; and when it cannot judge (template.py missing or
garbled, no check found, two checks sharing a tag, a garbled known-miss row or one naming no
check, a case file without a readable `expect`, the unmodified copy's tests failing).

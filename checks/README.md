# Own checks

KLayout Python (`klayout.db`), independent of the Rust that draws the cells. Run with the tools'
Python (`$PYTHON_EXE`); each prints one line per file (`NAME ok`) or per fault, then
`CHECK: N files, M faults`, and exits non-zero on any fault. Every fault names the file, the cell,
the layer and the place in um, with a tag in brackets. A missing or unreadable input is a fault,
never a skip.

| file | job |
| --- | --- |
| `kit.py` | the kit's layer numbers by name (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`) and rule values (`.../drc/rule_decks/sg13g2_tech_default.json`, `drc_rules`); shared by the checks |
| `lef.py` | a small LEF reader: SITE and MACRO sections, SIZE, SITE, SYMMETRY, CLASS |
| `template.py` | the template check, below |

## template

    $PYTHON_EXE checks/template.py [--template tech/template.toml] [--macro] [--lef FILE.lef ...] GDS ...

`--lef` takes the LEF files that follow it (names ending `.lef`); the first other name starts the
GDS files. `--macro`: the GDS files are macros, a whole number of rows, alternately flipped.

Reads: `PDK_ROOT` (the kit's layer properties and rule table), `tech/template.toml` (track pitch,
height in tracks, width step, site, symmetry, outline layer, the rails), GDS files with one top
cell each (hierarchy flattened), optionally cell, site and macro LEF files.

Fails (tag) when:
- `kit`: `PDK_ROOT` unset, `$PDK_ROOT/ihp-sg13g2` missing, a kit file missing, a layer name missing
  from the layer properties, or a rule key (`V1_a`, `V1_c1`, `M1_d`, `grid`) missing from the table;
- `template`: the template file or a key it needs is missing, or a rail VDD, VSS, VBN, VTEST, VDET
  is not listed;
- `input`: a GDS missing, not a GDSII stream, unreadable, or not exactly one top cell;
- `outline`: no box on `prBoundary.boundary`, not one box, or not at (0, 0);
- `height`: a cell not `height_tracks x h_track_um` tall (a macro: not a whole number of rows);
- `width`: not a whole number of `width_step_um`;
- `rail:NET`: no full-width band of the rail's `LAYER.drawing` containing its track, the band not
  centred on the track or not the template width, no `LAYER.pin` shape on it, no NET label on
  `LAYER.text` on it, or another net's label on it. Tracks are those of an unflipped cell; in a
  macro each row is taken in the orientation that fits it better (a flipped row has track
  `height_tracks - t`, so VBN stays on track 5);
- `vbn-metal1` (design review DR2): a Metal1 shape of the VBN net that touches a side of the cell
  (x = 0 or x = W), is larger than one via landing, or overlaps a `Metal1.pin` shape; or a VBN
  label on `Metal1.text` anywhere. The net is found by connectivity: from every VBN label on a
  `MetalN.text` layer, through overlapping shapes of Metal1 to Metal5 and Via1 to Via4, not by
  labels on Metal1;
- `lef`: a LEF missing, a section not closed, a file with no MACRO and no SITE of the template's
  site, or a MACRO with no GDS of that name among the inputs;
- `lef-size`: a MACRO's SIZE differs from its GDS outline;
- `lef-site`: a cell MACRO's SITE is not the template's site (`CmlSite`), or no LEF given defines
  it (a macro checked with `--macro` is a block and needs no site);
- `site`: the site is not `width_step_um` BY the cell height, its SYMMETRY is not the template's
  (`Y`), or its CLASS is not CORE.

One via landing is the Metal1 the generator draws for a Cont-plus-Via1 stack, from the rule table:
across, `V1_a + 2 x V1_c1`; along, `M1_d` divided by that, at least as long as it is wide; both
rounded up to `grid`. With the kit as installed that is 0.19 + 2 x 0.05 = 0.29 um across and
0.09 / 0.29 = 0.3103, rounded up to 0.315 um along. A VBN Metal1 shape fails when its bounding
box's longer side is longer than the landing's longer side, or its shorter side longer than the
landing's shorter side.

Tests: `$PYTHON_EXE -m unittest discover -s tests/checks -t .` from the repository root. Each case
in `tests/cases/template/` (TOML: what it is, the fault tags it must raise, the cell drawn from the
template with what it changes) is drawn into a temporary folder and checked; the tags printed must
be exactly the expected ones.

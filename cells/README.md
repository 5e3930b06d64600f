# Symbolic cells

Each cell lives in `cells/CELL/`: `CELL.sym.toml` (the symbolic cell, read by `cmlgen cell`),
`CELL.cdl` (the netlist, written by hand apart from the layout) and `README.md` (its datasheet).
`cmlgen cell cells/CELL` writes `build/gds/CELL.gds` and `build/lef/CELL.lef`; the LEF is
committed under `lef/` and held equal to the rebuilt one by signoff's `rebuilt`.

The grid is the template's (`tech/template.toml`): columns every 0.48 um in x (Metal2 and Metal4
tracks, numbered from x = 0), tracks every 0.42 um in y (Metal1, Metal3 and Metal5, numbered from
y = 0); every cell is 10 tracks high. Rails come from the template and are drawn in every cell.

## Keys

| key | meaning |
| --- | --- |
| `cell` | the cell's name; must equal its folder's |
| `width_um` | the width, a whole number of 0.48 um steps |
| `ports` | the ports in the order of the CDL's `.SUBCKT` line |
| `outputs` | the signal ports the cell drives (LEF direction OUTPUT); other signal ports are inputs |
| `route` | single nets the router joins, in order, after the pairs |
| `[[run]]` | a shared-diffusion run of one device kind in the MOS band (Activ from above the VSS rail to below the gate-contact track, track 5): `device`, finger width `w` (um), the column of its `first` item, and `items` left to right |
| run item `{ strip = NET }` | source/drain contacts of NET on one column (`cols = 2` for two); `pass_under = true` starts the contacts above Metal1 track 1 so that a wire may pass under |
| run item `{ gate = NET, l = L, device = NAME }` | a gate finger of length L um on one column; `contact = true` puts its poly contact and Metal1 landing on track 5; gates of one net two columns apart are joined by a poly bar on that track |
| `[[resistor]]` | a straight rppd along x: `w`, `l` (um, as in the CDL), body centre line `y` (um), the signal head's column `head` and net `net`, reached on Metal1 track `access`; the body runs `toward` east or west to the head tied into the `supply` rail |
| `[[tie]]` | a substrate (`kind = "substrate"`, P+ under pSD) or NWell (`kind = "nwell"`, N+) tie from x `from` to `to` at y `y` (um), joined to the rail of `net` |
| `[[strap]]` | a strap through the whole height on `layer` at column `col`, joined by one via to the rail of `net` on track `at` |
| `[[pair]]` | a differential pair for the router: legs `p` and `n`, `kind` fan or twist, pins at columns `pin` (P) and `pin + 1` (N), `pin_rows`, the Metal1 track `row` and the device columns `to` = [P, N] |

## Pairs

Both kinds keep the legs equal in length and in vias, within the router's stated limit
(`PAIR_LENGTH_MISMATCH_NM`, `PAIR_VIA_MISMATCH` in crates/router); a pair past it stops the build.

- fan: the pins run on Metal2 from `pin_rows[0]` to track `row`, where their Via1s sit side by side;
  each leg then runs outward on Metal1 to its device column. P stays left of N.
- twist: where the legs must cross (in cml_buf, A drives Y_N): P climbs its device strip (column
  `to[0]`) from track `pin_rows[0]` to track `row` and runs across to column `pin`; N climbs its
  strip (`to[1]`) to track `row + 1` and runs across to `pin + 1`, passing under P's Metal2. Each
  leg changes layer once, on a diagonal pair of Via1s, and both pins run up to `pin_rows[1]`.

## Errors

A garbled file, an unknown net, a pair with one leg, a width off the step, a rule or layer missing
from the kit, or a PDK_ROOT without the kit stops `cmlgen` with a message naming the file, the item
and, where there is one, the line; no GDS or LEF is written (tests/cases/cmlgen/).

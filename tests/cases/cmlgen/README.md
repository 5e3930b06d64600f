# Bad inputs for cmlgen

Run by `cargo test -p cmlgen --test bad_input` (in `make test`). Every refused case must stop
`cmlgen` with exit 1, a message naming the file, the item and the line, and no GDS, LEF or
temporary `.part` file left in the output folder.

## Cell folders

Each folder is a cell folder that `cmlgen cell` must refuse.

| case | what is wrong | the message names |
| --- | --- | --- |
| garbled | a TOML syntax error | the line |
| unknown_net | a pair leg on a net that is not a port and not in `nets` | the net and its line |
| one_leg | a pair with one leg only | the pair and its line |
| width_off_step | a width that is not a whole number of 0.48 um steps | width_um and its line |
| misnamed | the cell's name differs from its folder | the cell and its line |

## One edit of a real cell: edits.toml

Each case copies `cells/CELL` (a built cell as it stands), applies one edit to its symbolic cell
or CDL, or a few that make one change (each edit's text must occur exactly once, or the case is
broken and the test fails) and runs `cmlgen cell` on the copy. The file says, per case, the words
the message must hold, the line of the symbolic cell it must name and, for a difference from the
CDL, the CDL line as well. Cases with `ok = true` are the passing side of a limit (a tie's Activ
ending exactly on the right side; cml_buf at the widest cell, 96 um). The groups, as the repair
issue numbers them (8 and 9 came later):
1. shapes outside the cell (a tie past the right side, by 3.56 um and by 5 nm; pSD past the left
   side; cml_buf at 14.40 um, whose load's pSD reaches 14.405; a run at column 30 or -1; a load
   whose body runs past the left side), and ties in the wrong well or on the wrong rail;
2. nets: a gate on `AN` or `VB2`; a gate, a drain strip or a load's head on another declared net,
   which only the CDL shows; the CDL deleted; the CDL's w, l, ng, port order or load body changed;
   a device only in the CDL; a declared net nothing uses; a rail missing from the ports; an output
   that is not a port; two strips with no gate between; a gate that names no device;
3. lengths: a load of length 0, -2, 4.3951 (off the 5 nm grid) or nan; a load narrower than the
   kit's rppd; a finger width off the grid; a gate of length 0;
5. lines: a pin column and a twist's track outside the cell, named at their own lines;
6. the width limit: 4800000 um, one step past 96 um, 0 and inf;
7. a strap at column 9 of a 4-column cell, and a strap whose via misses its rail;
8. pin access: an access track on a rail's track, on an edge, listed twice or alone; a grown pin
   within Metal2's spacing of another net; a signal port with no pin; the LEF class;
9. single pins, resistor far heads and VBN on Metal1 (design review DR2): bias_ref's IREF pin with
   one access track, one on the VBN rail's track, on the bottom edge (and the passing track 1), one
   listed twice; a pin on a rail, on a column outside the cell or on its right side, up to track 11,
   taken out, given twice (also for a pair's leg, swing_det's P), or on a net not in `route`; a pin
   on a strap's column (cml_end); a far head on a net not in `route`; a far head with both or
   neither of `supply` and `far`, with no `far_access`, or `far_access` beside `supply`; a supply on
   a Metal3 rail; a far head's Metal1 run into the VSS strip; XR_F's VBN head contact 0.03 um off
   its track (passes) and 0.035 um (its Metal1 0.29 x 0.32 um, past one landing); VBN on the far
   head 0.155 um off its column, and at l = 4.255 um (0.015 um off: passes) and 4.26 um (0.02 um
   off: 0.295 um wide).
10. det_load: a run of a device the compactor does not draw; an sg13_lv_pmos body on VSS and an
    sg13_lv_nmos body on VDD in the CDL; a PMOS finger 5 nm past the band's 0.93 um (and at it); a
    PMOS run whose pSD comes 5 nm inside half pSD's spacing from the left side; a gate 5 nm too long
    beside a narrow finger's contact ear (and at the limit); a bare strip at a run's end, and one
    whose net the router is asked to join; a cell ending VBN, a net with no rail, or VDET twice.
11. cross-coupled pairs (cml_latch's hold pair): a cross with no `turn`, both legs on one Metal3
    track, a leg's track on the drains' Metal1 track, one of N's drains right of the twist, N's gate
    off N's pin column; and `drains` given to cml_buf's twist.

## Written out in bad_input.rs

| test | what is wrong |
| --- | --- |
| a_rule_missing_from_the_deck_is_named, a_layer_missing_... | a copy of the kit's files with one rule or layer name changed |
| a_pdk_root_of_another_kit_is_refused | PDK_ROOT at a folder named nokit, a made-up kit with no ihp-sg13g2 |
| an_empty_or_unset_pdk_root_is_named | PDK_ROOT empty, and unset |
| an_output_that_cannot_be_written_leaves_neither_file | the output's lef/ is a plain file; a folder stands where the LEF goes; the output's gds/ is a plain file |
| help_prints_the_usage, a_wrong_command_line_names_what_is_wrong | `--help`, `-h`, `help`; an unknown command or option, no command, no folder, a folder for `site`, a folder that does not exist |
| every_cell_with_a_symbolic_file_builds | every `cells/NAME/NAME.sym.toml` builds |

The shapes-past-the-outline limits themselves (5 nm past a side; a landing at 0.13 and 0.135 um
past the top and bottom edges; a landing on the wrong net or layer; NWell 5 nm past its line) are
unit tests of the compactor's outline (`cargo test -p compactor`), since no symbolic input draws a
landing off its rail.

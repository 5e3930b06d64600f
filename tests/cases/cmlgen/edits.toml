# Bad inputs made from a copy of a real cell with one edit, as a new user would make them.
# Run by `cargo test -p cmlgen --test bad_input` (in `make test`): each case copies cells/CELL into
# a temporary folder, applies its edits (each `find` must occur exactly once in the file, or the
# case itself is broken and the test fails), runs `cmlgen cell` on the copy and requires
# - exit 1 with every string of `says` in the message, and no GDS, LEF or .part file written;
# - the message to name FILE:LINE of the symbolic cell, the line being that of `line` in the
#   edited file (default: the line where the first edit's `replace` starts);
# - with `cdl_line`, also CELL.cdl:LINE, the line of that text in the (edited) CDL.
# A case with `ok = true` is the passing side of a limit: cmlgen must build it.
# Cases that need more than an edit (outputs that cannot be written, PDK_ROOT, the command line)
# are written out in bad_input.rs.

# --- 1. Shapes outside the cell ---

[[case]]
name = "tap_tie_past_right"
cell = "cml_tap"
what = "a tie running to x = 5.0 um in a 1.44 um cell"
edit = [{ file = "sym", find = "to = 1.105", replace = "to = 5.0" }]
says = ["to 5 um", "right side at 1.44 um"]

[[case]]
name = "tap_tie_5nm_past_right"
cell = "cml_tap"
what = "a tie ending 5 nm past the right side"
edit = [{ file = "sym", find = "to = 1.19", replace = "to = 1.445" }]
says = ["to 1.445 um", "right side"]

[[case]]
name = "tap_tie_on_right_edge"
cell = "cml_tap"
what = "the passing side: a tie's Activ ending exactly on the right side"
edit = [{ file = "sym", find = "to = 1.19", replace = "to = 1.44" }]
ok = true

[[case]]
name = "tap_psd_past_left"
cell = "cml_tap"
what = "a substrate tie whose Activ is inside but whose pSD reaches past the left side"
edit = [{ file = "sym", find = "from = 0.335", replace = "from = 0.1" }]
says = ["pSD.drawing reaches x = -", "left side", "outside the cell's outline"]
line = "[[tie]]"

[[case]]
name = "tap_nwell_tie_below_well"
cell = "cml_tap"
what = "an NWell tie drawn below the NWell, in the substrate"
edit = [{ file = "sym", find = "y = 3.78", replace = "y = 1.5" }]
says = ["an NWell tie", "below the NWell"]

[[case]]
name = "tap_substrate_tie_on_vdd"
cell = "cml_tap"
what = "a substrate tie joined to VDD: it would short VDD to the substrate"
edit = [{ file = "sym", find = "net = \"VSS\"", replace = "net = \"VDD\"" }]
says = ["substrate tie joins VSS, not VDD"]

[[case]]
name = "buf_width_1440"
cell = "cml_buf"
what = "cml_buf at 14.40 um, on the step: the east load's pSD and EXTBlock reach x = 14.405"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = 14.40" }]
says = ["resistor XR_Y", "14.405", "right side at 14.400 um"]
line = "name = \"XR_Y\""

[[case]]
name = "buf_run_first_30"
cell = "cml_buf"
what = "the run starting at column 30: its columns run to 47 in a 31-column cell"
edit = [{ file = "sym", find = "first = 7", replace = "first = 30" }]
says = ["column 47 lies outside the cell", "columns are 0 to 31"]

[[case]]
name = "buf_run_first_negative"
cell = "cml_buf"
what = "the run starting left of column 0"
edit = [{ file = "sym", find = "first = 7", replace = "first = -1" }]
says = ["column -1 lies outside the cell"]

[[case]]
name = "buf_resistor_head_past_left"
cell = "cml_buf"
what = "the west load's head at column 1: its body runs past the left side"
edit = [{ file = "sym", find = "head = 12", replace = "head = 1" }]
says = ["resistor XR_Y_N", "left side"]
line = "name = \"XR_Y_N\""

# --- 2. Nets: declared, and held to the hand CDL ---

[[case]]
name = "buf_gate_AN"
cell = "cml_buf"
what = "one A_N finger's gate mistyped as AN"
edit = [{ file = "sym", find = "{ gate = \"A_N\", l = 0.13, device = \"MN_A_N\", contact = true }", replace = "{ gate = \"AN\", l = 0.13, device = \"MN_A_N\", contact = true }" }]
says = ["unknown net \"AN\"", "not a port and not in nets"]

[[case]]
name = "buf_gate_VB2"
cell = "cml_buf"
what = "a tail finger's gate on VB2, no such port"
edit = [{ file = "sym", find = "{ gate = \"VBN\", l = 0.26, device = \"MN_T\" },\n  { strip = \"TAIL\" },\n  { gate = \"A\",", replace = "{ gate = \"VB2\", l = 0.26, device = \"MN_T\" },\n  { strip = \"TAIL\" },\n  { gate = \"A\"," }]
says = ["unknown net \"VB2\""]

[[case]]
name = "buf_gate_on_other_input"
cell = "cml_buf"
what = "an A_N finger's gate on A, a declared net: the CDL's MN_A_N has its gate on A_N"
edit = [{ file = "sym", find = "{ gate = \"A_N\", l = 0.13, device = \"MN_A_N\", contact = true }", replace = "{ gate = \"A\", l = 0.13, device = \"MN_A_N\", contact = true }" }]
says = ["device MN_A_N", "gate on A, but the CDL's gate is on A_N"]
cdl_line = "MN_A_N Y A_N"

[[case]]
name = "buf_drain_swapped"
cell = "cml_buf"
what = "A's fingers drawn onto Y's drain strip: the CDL's MN_A drains into Y_N"
edit = [{ file = "sym", find = "{ strip = \"Y_N\", pass_under = true }", replace = "{ strip = \"Y\", pass_under = true }" }]
says = ["device MN_A", "strips TAIL and Y", "drain and source are Y_N and TAIL"]
line = "{ gate = \"A\", l = 0.13, device = \"MN_A\" }"
cdl_line = "MN_A Y_N A TAIL"

[[case]]
name = "buf_cdl_missing"
cell = "cml_buf"
what = "the hand CDL deleted"
delete = "cdl"
says = ["cml_buf.cdl", "cannot read the cell's hand CDL"]
line = "none"

[[case]]
name = "buf_cdl_width"
cell = "cml_buf"
what = "the CDL's MN_A at w = 3.2 um where two 1.55 um fingers are drawn"
edit = [{ file = "cdl", find = "MN_A Y_N A TAIL VSS sg13_lv_nmos m=1 w=3.1u", replace = "MN_A Y_N A TAIL VSS sg13_lv_nmos m=1 w=3.2u" }]
says = ["device MN_A", "w = 3.1 um", "the CDL's w is 3.2 um"]
line = "w = 1.55"
cdl_line = "MN_A Y_N"

[[case]]
name = "buf_cdl_length"
cell = "cml_buf"
what = "the CDL's tail at l = 0.25 um where 0.26 um is drawn"
edit = [{ file = "cdl", find = "w=6.2u l=260n", replace = "w=6.2u l=250n" }]
says = ["device MN_T", "l 0.26 um", "the CDL's l is 0.25 um"]
line = "{ gate = \"VBN\", l = 0.26, device = \"MN_T\", contact = true }"
cdl_line = "MN_T TAIL"

[[case]]
name = "buf_cdl_fingers"
cell = "cml_buf"
what = "the CDL's tail with ng = 2 where four fingers are drawn"
edit = [{ file = "cdl", find = "w=6.2u l=260n ng=4", replace = "w=6.2u l=260n ng=2" }]
says = ["device MN_T", "4 finger(s) drawn", "ng is 2"]
line = "{ gate = \"VBN\", l = 0.26, device = \"MN_T\", contact = true }"
cdl_line = "MN_T TAIL"

[[case]]
name = "buf_cdl_extra_device"
cell = "cml_buf"
what = "a device in the CDL that the symbolic cell does not draw"
edit = [{ file = "cdl", find = ".ENDS", replace = "MN_X Y A_N TAIL VSS sg13_lv_nmos m=1 w=1u l=130n ng=1\n.ENDS" }]
says = ["device MN_X", "in the CDL but not in the symbolic cell"]
line = "none"
cdl_line = "MN_X Y"

[[case]]
name = "buf_cdl_ports_order"
cell = "cml_buf"
what = "the CDL's ports in another order than the symbolic cell's"
edit = [{ file = "cdl", find = ".SUBCKT cml_buf A A_N Y Y_N", replace = ".SUBCKT cml_buf A_N A Y Y_N" }]
says = ["ports", "differ from the CDL's .SUBCKT cml_buf"]
line = "ports = "
cdl_line = ".SUBCKT cml_buf"

[[case]]
name = "buf_cdl_resistor_body"
cell = "cml_buf"
what = "the CDL's load body on VSS where the load is drawn in the NWell (VDD)"
edit = [{ file = "cdl", find = "XR_Y VDD Y VDD rppd", replace = "XR_Y VDD Y VSS rppd" }]
says = ["resistor XR_Y", "over the well of VDD", "body is VSS"]
line = "y = 3.15"
cdl_line = "XR_Y VDD"

[[case]]
name = "buf_resistor_net"
cell = "cml_buf"
what = "the Y load's signal head typed Y_N"
edit = [{ file = "sym", find = "net = \"Y\"\naccess = 7", replace = "net = \"Y_N\"\naccess = 7" }]
says = ["resistor XR_Y", "heads on Y_N and VDD", "the CDL's are VDD and Y"]
cdl_line = "XR_Y VDD"

[[case]]
name = "buf_net_declared_unused"
cell = "cml_buf"
what = "an internal net declared that nothing uses"
edit = [{ file = "sym", find = "nets = [\"TAIL\"]", replace = "nets = [\"TAIL\", \"SPARE\"]" }]
says = ["net SPARE", "declared, but no device, wire or pair uses it"]

[[case]]
name = "buf_port_missing_rail"
cell = "cml_buf"
what = "VDET left out of the ports: the rail is drawn in every cell"
edit = [{ file = "sym", find = "\"VTEST\", \"VDET\"]", replace = "\"VTEST\"]" }]
says = ["no port VDET"]

[[case]]
name = "buf_output_not_a_port"
cell = "cml_buf"
what = "an output that is not a port"
edit = [{ file = "sym", find = "outputs = [\"Y\", \"Y_N\"]", replace = "outputs = [\"Y\", \"Z\"]" }]
says = ["output Z", "one of the cell's signal ports"]

[[case]]
name = "buf_strips_adjacent"
cell = "cml_buf"
what = "two strips with no gate between them"
edit = [{ file = "sym", find = "  { gate = \"A\", l = 0.13, device = \"MN_A\" },\n", replace = "" }]
says = ["follows a strip", "short their nets"]
line = "{ strip = \"Y_N\", pass_under = true }"

[[case]]
name = "buf_gate_without_device"
cell = "cml_buf"
what = "a gate finger that names no CDL device"
edit = [{ file = "sym", find = "{ gate = \"A\", l = 0.13, device = \"MN_A\" }", replace = "{ gate = \"A\", l = 0.13 }" }]
says = ["gate A names no device"]

# --- 3. Resistor length ---

[[case]]
name = "buf_rppd_l_zero"
cell = "cml_buf"
what = "a load of length 0"
edit = [{ file = "sym", find = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 4.395", replace = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 0" }]
says = ["resistor XR_Y", "length l = 0 um", "must be positive"]
line = "l = 0\n"

[[case]]
name = "buf_rppd_l_negative"
cell = "cml_buf"
what = "a load of length -2 um"
edit = [{ file = "sym", find = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 4.395", replace = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = -2" }]
says = ["resistor XR_Y", "length l = -2 um", "must be positive"]
line = "l = -2"

[[case]]
name = "buf_rppd_l_off_grid"
cell = "cml_buf"
what = "a load 4.3951 um long, off the kit's 5 nm grid"
edit = [{ file = "sym", find = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 4.395", replace = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 4.3951" }]
says = ["resistor XR_Y", "4.3951 um is not on the kit's 0.005 um grid"]
line = "l = 4.3951"

[[case]]
name = "buf_rppd_l_nan"
cell = "cml_buf"
what = "a load whose length is nan, which TOML allows"
edit = [{ file = "sym", find = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = 4.395", replace = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5\nl = nan" }]
says = ["resistor XR_Y", "NaN is not a length"]
line = "l = nan"

[[case]]
name = "buf_rppd_w_narrow"
cell = "cml_buf"
what = "a load narrower than the kit's rppd"
edit = [{ file = "sym", find = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.5", replace = "name = \"XR_Y\"\ndevice = \"rppd\"\nw = 0.2" }]
says = ["resistor XR_Y", "narrower than the kit's rppd"]
line = "w = 0.2"

[[case]]
name = "buf_finger_width_off_grid"
cell = "cml_buf"
what = "a finger width off the kit's grid"
edit = [{ file = "sym", find = "w = 1.55", replace = "w = 1.552" }]
says = ["run 1", "1.552 um is not on the kit's 0.005 um grid"]

[[case]]
name = "buf_gate_length_zero"
cell = "cml_buf"
what = "a gate of length 0"
edit = [{ file = "sym", find = "{ gate = \"A\", l = 0.13, device = \"MN_A\" }", replace = "{ gate = \"A\", l = 0.0, device = \"MN_A\" }" }]
says = ["gate A: l 0 um must be positive"]

# --- 5. Lines from the parser's spans ---

[[case]]
name = "buf_pair_pin_outside"
cell = "cml_buf"
what = "the input pair's pin at column 40, outside the cell: the message names the pin's line"
edit = [{ file = "sym", find = "pin = 15\npin_rows = [1, 5]", replace = "pin = 40\npin_rows = [1, 5]" }]
says = ["pair A/A_N", "column 40 lies outside the cell"]

[[case]]
name = "buf_pair_row_outside"
cell = "cml_buf"
what = "the output twist's turn above the top track"
edit = [{ file = "sym", find = "row = 7", replace = "row = 10" }]
says = ["pair Y/Y_N", "track 11 lies outside the cell"]

# --- 6. Overflow and the width limit ---

[[case]]
name = "buf_width_huge"
cell = "cml_buf"
what = "a width of 4800000 um, on the step: refused before anything is drawn"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = 4800000" }]
says = ["width_um", "wider than the widest cell cmlgen draws, 96 um"]

[[case]]
name = "buf_width_one_step_past_limit"
cell = "cml_buf"
what = "one step past the widest cell"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = 96.48" }]
says = ["width_um", "wider than the widest cell"]

[[case]]
name = "buf_width_at_limit"
cell = "cml_buf"
what = "the passing side: cml_buf drawn at the widest cell, 96 um"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = 96.0" }]
ok = true

[[case]]
name = "buf_width_zero"
cell = "cml_buf"
what = "a width of 0"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = 0.0" }]
says = ["width_um", "must be positive"]

[[case]]
name = "buf_width_infinite"
cell = "cml_buf"
what = "an infinite width, which TOML allows"
edit = [{ file = "sym", find = "width_um = 14.88", replace = "width_um = inf" }]
says = ["width_um", "inf is not a length"]

# --- 7. Messages a layout designer reads ---

[[case]]
name = "end_strap_col_9"
cell = "cml_end"
what = "a strap at column 9 of a 4-column cell"
edit = [{ file = "sym", find = "net = \"VDD\"\nlayer = \"Metal2\"\ncol = 2", replace = "net = \"VDD\"\nlayer = \"Metal2\"\ncol = 9" }]
says = ["strap VDD", "column 9 lies outside the cell, whose columns are 0 to 4"]
line = "col = 9"

[[case]]
name = "end_strap_off_its_rail"
cell = "cml_end"
what = "a strap whose via is put on track 3, where its rail is not"
edit = [{ file = "sym", find = "col = 1\nat = 0", replace = "col = 1\nat = 3" }]
says = ["strap VSS", "at = 3", "rail is on track 0"]
line = "at = 3"

# --- 8. Pin access and the LEF class (architecture, section 4a) ---

[[case]]
name = "buf_access_on_vdet"
cell = "cml_buf"
what = "the outputs' second access track put on the VDET rail's track"
edit = [{ file = "sym", find = "access = [7, 9]", replace = "access = [7, 8]" }]
says = ["pair Y/Y_N", "access track 8 is the VDET rail's track on Metal3"]

[[case]]
name = "buf_access_one_track"
cell = "cml_buf"
what = "the inputs reachable at one track only"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [3]" }]
says = ["pair A/A_N", "1 access track(s)", "two or more"]

[[case]]
name = "buf_access_twice"
cell = "cml_buf"
what = "one track listed twice, which would count as two"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [3, 3]" }]
says = ["pair A/A_N", "access track 3 listed twice"]

[[case]]
name = "buf_access_top_edge"
cell = "cml_buf"
what = "an access track on the top edge, where the via's landing would cross the outline"
edit = [{ file = "sym", find = "access = [7, 9]", replace = "access = [7, 10]" }]
says = ["pair Y/Y_N", "access track 10", "reach past the cell's edge"]

[[case]]
name = "buf_access_bottom_edge"
cell = "cml_buf"
what = "an access track on the bottom edge"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [0, 3]" }]
says = ["pair A/A_N", "access track 0", "reach past the cell's edge"]

[[case]]
name = "buf_access_track_1"
cell = "cml_buf"
what = "the passing side of the bottom edge: the inputs reachable at track 1 as well"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [1, 3, 4]" }]
ok = true

[[case]]
name = "buf_access_track_6"
cell = "cml_buf"
what = "the outputs' pins grown down to track 6, within Metal2's spacing of the inputs' pins on the same columns"
edit = [{ file = "sym", find = "access = [7, 9]", replace = "access = [6, 7, 9]" }]
says = ["pair Y/Y_N", "would come within 0.210 um of net A on Metal2"]

[[case]]
name = "buf_access_missing"
cell = "cml_buf"
what = "a pair with no access list"
edit = [{ file = "sym", find = "access = [7, 9]", replace = "" }]
says = ["missing field `access`"]
line = "[[pair]]\np = \"Y\""

[[case]]
name = "tap_class_unknown"
cell = "cml_tap"
what = "a LEF class no cell of the library takes"
edit = [{ file = "sym", find = "lef_class = \"CORE WELLTAP\"", replace = "lef_class = \"CORE ANTENNACELL\"" }]
says = ["lef_class", "\"CORE ANTENNACELL\": one of CORE, CORE WELLTAP, CORE SPACER, ENDCAP PRE"]

[[case]]
name = "buf_port_no_pair"
cell = "cml_buf"
what = "a signal port that no pair draws: it would have no pin and no access"
edit = [
  { file = "sym", find = "ports = [\"A\", \"A_N\", \"Y\", \"Y_N\",", replace = "ports = [\"A\", \"A_N\", \"Y\", \"Y_N\", \"B\"," },
  { file = "cdl", find = ".SUBCKT cml_buf A A_N Y Y_N VDD VSS VBN VTEST VDET", replace = ".SUBCKT cml_buf A A_N Y Y_N B VDD VSS VBN VTEST VDET" },
]
says = ["port B", "must be a leg of a [[pair]] or have a [[pin]]"]

# --- 9. Single pins, resistor far heads and VBN on Metal1 (design review DR2) ---

[[case]]
name = "bias_pin_access_one_track"
cell = "bias_ref"
what = "the single pin IREF reachable at one track only"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [3]" }]
says = ["pin IREF", "1 access track(s)", "a pin needs two or more"]

[[case]]
name = "bias_pin_access_on_vbn"
cell = "bias_ref"
what = "the single pin's second access track on the VBN rail's track"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [3, 5]" }]
says = ["pin IREF", "access track 5 is the VBN rail's track on Metal3"]

[[case]]
name = "bias_pin_access_bottom_edge"
cell = "bias_ref"
what = "the single pin's access track on the bottom edge"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [0, 3]" }]
says = ["pin IREF", "access track 0", "reach past the cell's edge"]

[[case]]
name = "bias_pin_access_track_1"
cell = "bias_ref"
what = "the passing side of the bottom edge: IREF reachable at track 1 as well"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [1, 3, 4]" }]
ok = true

[[case]]
name = "bias_pin_access_twice"
cell = "bias_ref"
what = "one track listed twice for the single pin"
edit = [{ file = "sym", find = "access = [3, 4]", replace = "access = [4, 4]" }]
says = ["pin IREF", "access track 4 listed twice"]

[[case]]
name = "bias_pin_on_rail"
cell = "bias_ref"
what = "a single pin drawn for VDD, a rail, not a signal port"
edit = [{ file = "sym", find = "net = \"IREF\"\ncol = 10", replace = "net = \"VDD\"\ncol = 10" }]
says = ["pin VDD", "not a signal port"]

[[case]]
name = "bias_pin_col_outside"
cell = "bias_ref"
what = "the single pin on column 15 of a 14-column cell"
edit = [{ file = "sym", find = "col = 10", replace = "col = 15" }]
says = ["pin IREF", "column 15 lies outside the cell, whose columns are 0 to 14"]

[[case]]
name = "bias_pin_col_right_edge"
cell = "bias_ref"
what = "the single pin on column 14, the right side: its Metal2 would cross the outline"
edit = [{ file = "sym", find = "col = 10", replace = "col = 14" }]
says = ["pin IREF", "Metal2.drawing reaches x = 6.820 um", "outside the cell's outline"]
line = "[[pin]]"

[[case]]
name = "bias_pin_rows_outside"
cell = "bias_ref"
what = "the single pin running up to track 11"
edit = [{ file = "sym", find = "rows = [3, 4]", replace = "rows = [3, 11]" }]
says = ["pin IREF", "track 11 lies outside the cell"]

[[case]]
name = "bias_pin_deleted"
cell = "bias_ref"
what = "IREF's [[pin]] taken out: the signal port has no pin and no access"
edit = [{ file = "sym", find = "[[pin]]\nnet = \"IREF\"\ncol = 10\nrows = [3, 4]\naccess = [3, 4]\n", replace = "" }]
says = ["port IREF", "must be a leg of a [[pair]] or have a [[pin]]"]
line = "ports = "

[[case]]
name = "bias_pin_twice"
cell = "bias_ref"
what = "a second [[pin]] for IREF"
edit = [{ file = "sym", find = "access = [3, 4]\n", replace = "access = [3, 4]\n\n[[pin]]\nnet = \"IREF\"\ncol = 4\nrows = [3, 4]\naccess = [3, 4]\n" }]
says = ["pin IREF", "already has a pin"]
line = "net = \"IREF\"\ncol = 4"

[[case]]
name = "det_pin_on_pair_leg"
cell = "swing_det"
what = "a [[pin]] for P, which the pair already pins"
edit = [{ file = "sym", find = "access = [3, 4]\n", replace = "access = [3, 4]\n\n[[pin]]\nnet = \"P\"\ncol = 0\nrows = [3, 4]\naccess = [3, 4]\n" }]
says = ["pin P", "already has a pin"]
line = "net = \"P\""

[[case]]
name = "end_pin_on_strap"
cell = "cml_end"
what = "a single pin X on column 1, the VSS strap's: the nearest a pin can come to other Metal2 on the column grid"
edit = [
  { file = "sym", find = "ports = [\"VDD\",", replace = "route = [\"X\"]\nports = [\"X\", \"VDD\"," },
  { file = "cdl", find = ".SUBCKT cml_end VDD", replace = ".SUBCKT cml_end X VDD" },
  { file = "sym", find = "[[strap]]\nnet = \"VSS\"", replace = "[[pin]]\nnet = \"X\"\ncol = 1\nrows = [3, 4]\naccess = [3, 4]\n\n[[strap]]\nnet = \"VSS\"" },
]
says = ["pin X", "within 0.210 um of net VSS on Metal2"]
line = "[[pin]]"

[[case]]
name = "bias_far_and_supply"
cell = "bias_ref"
what = "a resistor's far head given both a supply rail and a routed net"
edit = [{ file = "sym", find = "far = \"IREF\"", replace = "far = \"IREF\"\nsupply = \"VDD\"" }]
says = ["resistor XR_F", "supply (a Metal1 rail) or far (a routed net), not both"]
line = "far = \"IREF\""

[[case]]
name = "bias_no_far_head"
cell = "bias_ref"
what = "a resistor with neither supply nor far"
edit = [{ file = "sym", find = "far = \"IREF\"\nfar_access = 8\n", replace = "" }]
says = ["resistor XR_F", "no far head"]
line = "name = \"XR_F\""

[[case]]
name = "bias_far_no_track"
cell = "bias_ref"
what = "a far head on a routed net with no far_access track"
edit = [{ file = "sym", find = "far_access = 8\n", replace = "" }]
says = ["resistor XR_F", "far IREF has no far_access"]
line = "far = \"IREF\""

[[case]]
name = "bias_supply_with_far_access"
cell = "bias_ref"
what = "far_access given with a supply head, which its riser joins"
edit = [{ file = "sym", find = "far = \"IREF\"", replace = "supply = \"VDD\"" }]
says = ["resistor XR_F", "far_access belongs to a far head on a routed net"]
line = "far_access = 8"

[[case]]
name = "buf_supply_on_metal3"
cell = "cml_buf"
what = "a load's supply head on VTEST, a Metal3 rail, which a Metal1 riser cannot join"
edit = [{ file = "sym", find = "supply = \"VDD\"\ntoward = \"east\"", replace = "supply = \"VTEST\"\ntoward = \"east\"" }]
says = ["resistor XR_Y", "supply VTEST: its rail is on Metal3", "give far = \"VTEST\""]

[[case]]
name = "bias_far_access_near_vss"
cell = "bias_ref"
what = "the far head's Metal1 run down to track 4, over the diode's VSS strip on column 12"
edit = [{ file = "sym", find = "far_access = 8", replace = "far_access = 4" }]
says = ["resistor XR_F", "far head's Metal1 on IREF", "within 0.180 um of net VSS"]
line = "name = \"XR_F\""

[[case]]
name = "bias_vbn_head_contact_3330"
cell = "bias_ref"
what = "the passing side: XR_F's body at y = 3.23 um, its VBN head's contact 0.03 um below track 8, still inside one 0.29 x 0.315 um landing"
edit = [{ file = "sym", find = "y = 3.36", replace = "y = 3.23" }]
ok = true

[[case]]
name = "bias_vbn_head_contact_3325"
cell = "bias_ref"
what = "XR_F's body 5 nm lower (y = 3.225 um): the VBN head's Metal1 grows to 0.29 x 0.32 um, past one landing (DR2)"
edit = [{ file = "sym", find = "y = 3.36", replace = "y = 3.225" }]
says = ["resistor XR_F", "its head on VBN", "0.290 x 0.320 um, larger than one via landing (0.290 x 0.315 um)", "design review DR2"]
line = "name = \"XR_F\""

[[case]]
name = "bias_vbn_far_head_off_column"
cell = "bias_ref"
what = "XR_F drawn with VBN on its far head, 0.155 um off column 12: its Metal1 out to the column is longer than a landing"
edit = [
  { file = "sym", find = "net = \"VBN\"", replace = "net = \"IREF\"" },
  { file = "sym", find = "far = \"IREF\"", replace = "far = \"VBN\"" },
]
says = ["resistor XR_F", "its far head on VBN", "0.155 um from column 12", "0.430 x 0.260 um, larger than one via landing"]
line = "name = \"XR_F\""

[[case]]
name = "bias_vbn_far_head_4255"
cell = "bias_ref"
what = "the passing side: VBN on the far head of a 4.255 um XR_F, whose contact lies 0.015 um off column 12, inside one landing"
edit = [
  { file = "sym", find = "net = \"VBN\"", replace = "net = \"IREF\"" },
  { file = "sym", find = "far = \"IREF\"", replace = "far = \"VBN\"" },
  { file = "sym", find = "l = 4.395", replace = "l = 4.255" },
  { file = "cdl", find = "l=4.395u", replace = "l=4.255u" },
]
ok = true

[[case]]
name = "bias_vbn_far_head_4260"
cell = "bias_ref"
what = "VBN on the far head of a 4.26 um XR_F: its contact 0.02 um off column 12 makes the landing 0.295 um wide (DR2)"
edit = [
  { file = "sym", find = "net = \"VBN\"", replace = "net = \"IREF\"" },
  { file = "sym", find = "far = \"IREF\"", replace = "far = \"VBN\"" },
  { file = "sym", find = "l = 4.395", replace = "l = 4.26" },
  { file = "cdl", find = "l=4.395u", replace = "l=4.26u" },
]
says = ["resistor XR_F", "0.020 um from column 12", "0.295 x 0.315 um, larger than one via landing"]
line = "name = \"XR_F\""

[[case]]
name = "bias_pin_not_routed"
cell = "bias_ref"
what = "IREF left out of route: nothing would join its single pin to the net"
edit = [{ file = "sym", find = "route = [\"VSS\", \"VBN\", \"IREF\"]", replace = "route = [\"VSS\", \"VBN\"]" }]
says = ["pin IREF", "IREF is not in route"]
line = "net = \"IREF\"\ncol = 10"

[[case]]
name = "bias_far_head_not_routed"
cell = "bias_ref"
what = "XR_F's far head on VBN, with VBN left out of route: nothing would join the head"
edit = [
  { file = "sym", find = "net = \"VBN\"", replace = "net = \"IREF\"" },
  { file = "sym", find = "far = \"IREF\"", replace = "far = \"VBN\"" },
  { file = "sym", find = "route = [\"VSS\", \"VBN\", \"IREF\"]", replace = "route = [\"VSS\", \"IREF\"]" },
]
says = ["resistor XR_F", "far VBN is not in route"]
line = "far = \"VBN\""

# --- 10. sg13_lv_pmos runs, narrow fingers, bare strips and rails a cell ends (det_load) ---

[[case]]
name = "dl_device_unknown"
cell = "det_load"
what = "a run of a device the compactor does not draw"
edit = [{ file = "sym", find = "device = \"sg13_lv_pmos\"\nw = 0.3", replace = "device = \"sg13_hv_pmos\"\nw = 0.3" }]
says = ["run 6", "device sg13_hv_pmos", "draws sg13_lv_nmos and sg13_lv_pmos runs only"]

[[case]]
name = "dl_pmos_body_vss"
cell = "det_load"
what = "the CDL's MP_D with its body on VSS, where the device sits in the NWell"
edit = [{ file = "cdl", find = "MP_D VDET VDET VDD VDD", replace = "MP_D VDET VDET VDD VSS" }]
says = ["device MP_D", "the CDL's body is VSS", "sg13_lv_pmos sits in the NWell", "ties to VDD"]
line = "{ gate = \"VDET\", l = 0.5, device = \"MP_D\", contact = true }"
cdl_line = "MP_D VDET"

[[case]]
name = "dl_nmos_body_vdd"
cell = "det_load"
what = "the CDL's MN_S with its body on VDD, where the device sits in the substrate"
edit = [{ file = "cdl", find = "MN_S VREF FLAG_N H VSS", replace = "MN_S VREF FLAG_N H VDD" }]
says = ["device MN_S", "the CDL's body is VDD", "sg13_lv_nmos sits in the substrate", "ties to VSS"]
line = "{ gate = \"FLAG_N\", l = 0.13, device = \"MN_S\", contact = true }"
cdl_line = "MN_S VREF"

[[case]]
name = "dl_pmos_w_past_band"
cell = "det_load"
what = "the inverters' MP_I1 and MP_I2 at 0.935 um, 5 nm past the widest finger the PMOS band holds (0.93 um)"
edit = [
  { file = "sym", find = "w = 0.6\nfirst = 28", replace = "w = 0.935\nfirst = 28" },
  { file = "cdl", find = "MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=600n", replace = "MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=935n" },
  { file = "cdl", find = "MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=600n", replace = "MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=935n" },
]
says = ["run 8", "w 0.935 um does not fit the sg13_lv_pmos band", "0.93 um at most"]
line = "[[run]]\ndevice = \"sg13_lv_pmos\"\nw = 0.935"

[[case]]
name = "dl_pmos_w_at_band"
cell = "det_load"
what = "the passing side: the inverters' MP_I1 and MP_I2 at 0.93 um, the widest finger the PMOS band holds"
edit = [
  { file = "sym", find = "w = 0.6\nfirst = 28", replace = "w = 0.93\nfirst = 28" },
  { file = "cdl", find = "MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=600n", replace = "MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=930n" },
  { file = "cdl", find = "MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=600n", replace = "MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=930n" },
]
ok = true

[[case]]
name = "dl_pmos_psd_near_left"
cell = "det_load"
what = "the first PMOS run (MP_D) at column 1: its pSD comes 0.150 um from the left side, 5 nm inside half pSD's spacing"
edit = [{ file = "sym", find = "w = 0.3\nfirst = 2\n", replace = "w = 0.3\nfirst = 1\n" }]
says = ["run 6", "pSD spans x = 0.150", "within 0.155 um (half pSD's spacing, pSD_b)"]
line = "[[run]]\ndevice = \"sg13_lv_pmos\"\nw = 0.3"

[[case]]
name = "dl_narrow_gate_too_long"
cell = "det_load"
what = "MN_G1 at l = 0.525 um: next to a 0.15 um finger's contact ear (strip G), its poly comes 5 nm inside Gat_d"
edit = [
  { file = "sym", find = "{ gate = \"VTEST\", l = 0.5, device = \"MN_G1\", contact = true }", replace = "{ gate = \"VTEST\", l = 0.525, device = \"MN_G1\", contact = true }" },
  { file = "cdl", find = "MN_G1 G VTEST G1 VSS sg13_lv_nmos m=1 w=150n l=500n", replace = "MN_G1 G VTEST G1 VSS sg13_lv_nmos m=1 w=150n l=525n" },
]
says = ["run 2", "gate VTEST at column 8", "within Gat_d of the contact ear"]
line = "[[run]]\ndevice = \"sg13_lv_nmos\"\nw = 0.15\nfirst = 7"

[[case]]
name = "dl_narrow_gate_at_limit"
cell = "det_load"
what = "the passing side: MN_G1 at l = 0.52 um, its poly Gat_d from the contact ear"
edit = [
  { file = "sym", find = "{ gate = \"VTEST\", l = 0.5, device = \"MN_G1\", contact = true }", replace = "{ gate = \"VTEST\", l = 0.52, device = \"MN_G1\", contact = true }" },
  { file = "cdl", find = "MN_G1 G VTEST G1 VSS sg13_lv_nmos m=1 w=150n l=500n", replace = "MN_G1 G VTEST G1 VSS sg13_lv_nmos m=1 w=150n l=520n" },
]
ok = true

[[case]]
name = "dl_bare_at_run_end"
cell = "det_load"
what = "a bare strip at a run's end, whose diffusion nothing would contact"
edit = [{ file = "sym", find = "{ gate = \"VBN\", l = 0.5, device = \"MN_B1\" },\n  { strip = \"H\" }", replace = "{ gate = \"VBN\", l = 0.5, device = \"MN_B1\" },\n  { strip = \"H\", bare = true }" }]
says = ["run 2 item 17", "strip H is bare", "only the diffusion between two gates"]
line = "{ strip = \"H\", bare = true }"

[[case]]
name = "dl_bare_net_routed"
cell = "det_load"
what = "a bare strip's net handed to the router, which could never reach it"
edit = [{ file = "sym", find = "\"D1\", \"VREF\"]", replace = "\"D1\", \"VREF\", \"B1\"]" }]
says = ["strip B1", "is bare, with no contact or metal", "named elsewhere"]
line = "{ strip = \"B1\", bare = true }"

[[case]]
name = "dl_ends_vbn"
cell = "det_load"
what = "a cell that ends the VBN rail, which runs through every cell"
edit = [{ file = "sym", find = "ends = [\"VDET\"]", replace = "ends = [\"VBN\"]" }]
says = ["ends VBN", "only a rail with may_end = true"]

[[case]]
name = "dl_ends_unknown"
cell = "det_load"
what = "a cell that ends a net with no rail"
edit = [{ file = "sym", find = "ends = [\"VDET\"]", replace = "ends = [\"VREF\"]" }]
says = ["ends VREF", "not one of the template's rails"]

[[case]]
name = "dl_ends_twice"
cell = "det_load"
what = "VDET listed twice in ends"
edit = [{ file = "sym", find = "ends = [\"VDET\"]", replace = "ends = [\"VDET\", \"VDET\"]" }]
says = ["ends VDET", "listed twice"]

# --- 11. Cross-coupled pairs (cml_latch's hold pair) ---

[[case]]
name = "latch_cross_no_turn"
cell = "cml_latch"
what = "a cross with no Metal3 tracks for its legs"
edit = [{ file = "sym", find = "turn = [7, 6]\n", replace = "" }]
line = "kind = \"cross\""
says = ["pair Q/Q_N", "a cross needs drains", "turn"]

[[case]]
name = "latch_cross_same_turn"
cell = "cml_latch"
what = "both legs on one Metal3 track, where they would meet"
edit = [{ file = "sym", find = "turn = [7, 6]", replace = "turn = [7, 7]" }]
says = ["pair Q/Q_N", "two different tracks"]

[[case]]
name = "latch_cross_turn_on_row"
cell = "cml_latch"
what = "a leg's Metal3 track on the drains' Metal1 track, so the legs could not stay equal"
edit = [{ file = "sym", find = "turn = [7, 6]", replace = "turn = [8, 6]" }]
says = ["pair Q/Q_N", "between the gate contacts' track 5 and row 8"]

[[case]]
name = "latch_cross_drain_wrong_side"
cell = "cml_latch"
what = "a drain of N right of the twist, where N's Metal1 would meet P's"
edit = [{ file = "sym", find = "drains = [[18, 22, 26], [13, 9, 5]]", replace = "drains = [[18, 22, 26], [13, 9, 20]]" }]
says = ["pair Q/Q_N", "N's at or left of 17"]

[[case]]
name = "latch_cross_gate_off_pin"
cell = "cml_latch"
what = "N's gate away from N's pin column, which the pattern comes down on"
edit = [{ file = "sym", find = "to = [12, 19]", replace = "to = [12, 21]" }]
says = ["pair Q/Q_N", "N's gate is on column 19"]

[[case]]
name = "buf_drains_on_a_twist"
cell = "cml_buf"
what = "drains given to a twist, which takes its device columns from to"
edit = [{ file = "sym", find = "to = [18, 13]", replace = "to = [18, 13]\ndrains = [[18], [13]]" }]
line = "drains = [[18], [13]]"
says = ["pair Y/Y_N", "drains and turn belong to a cross, not a twist"]

# bias_ref

not built yet: step 2 of the plan

A current mirror: an outside current into IREF through a diode-connected sg13_lv_nmos sets VBN;
every tail mirrors it at a fixed ratio (the architecture, section 3, Bias).

## Requirements

- Each gate's swing is its tail current times its rppd load, so the swing holds in its window over
  corners while the tail current holds (cml_buf's datasheet, Sizes: the load moves about +-10 %
  between the kit's res corners). This datasheet states the tail current and how the swing holds.
- If the replica that makes VTEST on the die (the design review, issue 6, case 1; swing_det's
  description) sits in this cell, it holds a leg built like cml_buf's and a detector-like device
  forced to a reference current; the tester sets only that current.
- Its diode strap joins a drain and a gate on VBN. The template check fails a VBN Metal1 shape
  longer than one via landing (the design review, DR2), so the strap runs on Metal2 or the check's
  rule is settled in step 2; the rule is never eased to let a cell pass.

## Layout

Drawn by `cmlgen cell cells/bias_ref` from bias_ref.sym.toml: 6.72 um wide, fourteen 0.48 um
columns. XR_F's pSD spans 5.615 um from one head's column (0.33 um before it to 5.285 um past
it), so in thirteen columns (6.24 um) it comes within 0.155 um, half of pSD_b, of a side for
every column its head may take; with fourteen it keeps 0.63 and 0.475 um.

- MN_D: one sg13_lv_nmos run from column 8, VSS (8), gate (9), IREF (10), gate (11), VSS (12),
  both fingers' gates joined by a poly bar on track 5 and contacted at column 11; the VSS strips
  join the VSS rail on Metal1.
- XR_F: an rppd in the NWell along track 8 (body centre y = 3.36 um), its VBN head at column 2 and
  its IREF head 4.955 um east, 0.155 um past column 12. VBN touches Metal1 only in that head's one
  via landing (0.29 x 0.315 um, design review DR2): the contact sits on track 8 under a Via1, and
  Metal2 on column 2 takes it down to the VBN rail on track 5. The IREF head's Metal1 runs out to
  column 12, and the router joins it on Metal1 down column 12 to the gate contact and the drain.
- Pin: IREF, a single pin on Metal2 column 10 over the diode's drain strip, reached from Metal3
  on tracks 3 and 4, between the VTEST (2) and VBN (5) rails. VTEST and VDET pass through.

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

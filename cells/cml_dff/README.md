# cml_dff

not built yet: step 8 of the plan

Master-slave: two latch stages in one cell, clocked in opposition; ports D D_N CK CK_N Q Q_N
besides the rails (the architecture, section 3).

## Requirements

- A second detector built into the cell: the swing_det circuit on the master latch's legs, gates
  on the cell's VTEST rail, drains on its VDET rail. Why: a 4.7 kOhm drain-source leak on the
  master's tail drops the master's low leg by more than 150 mV (at a 400 mV swing and a 100 uA
  tail, once the tail node passes 0.18 V), while the slave restores a normal swing and sign at Q;
  the DC test passes and a detector on Q/Q_N alone stays quiet (the design review, issue 6,
  case 4).
- The cell counts as two detectors in K: its built-in one and the swing_det the tiler places on
  Q/Q_N.
- The detectors check reads the detectors inside a cell from its CDL and fails a cml_dff without
  exactly one swing_det on the master's pair; its test removes that detector from a copy of the
  CDL.
- cml_dff's campaign harness shows the flag catching the 4.7 kOhm leak on the master's tail.

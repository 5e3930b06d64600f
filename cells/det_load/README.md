# det_load

not built yet: step 2 of the plan

The shared load from VTEST to VDET (a diode-connected device with R0 and C0 in parallel) and a
comparator with hysteresis supplied from VTEST, giving FLAG; it closes a group of at most K
detectors (the architecture, section 3).

## Requirements

- VTEST comes from the replica rule in swing_det's description, never from a per-corner level.
  The ratio of this cell's trip current to the replica's reference current holds at every corner
  inside the window that a 150 mV fault opens: in the review run of 2026-12-19
  (`python3 benches/review/run.py`) a group with one fault drew only 4.6 times what 16 fault-free
  detectors drew, 56 mV of low level (the design review, issue 6, case 1).
- The comparator works from the lowest VTEST the rule gives: 735 mV in the same run (ff die,
  420 mV swing, 1.08 V, 125 C, 10 nA a fault-free detector).
- The detector bench's excursion and false-flag rows run at ss and ff with 1.08 V and 125 C as
  well as at the configuration's corners, and for every gate type: one of that type among 15
  cml_buf on one det_load, and 16 of that type. The bench reports at each corner the band around
  cml_buf's normal low level that a gate type may take; with no margin left it was 46 mV above to
  26 mV below at ss in the same run (the design review, issue 6, case 2).
- The sharing bench follows the sharing rule in the tiler's description: the smallest N over typ,
  slow and fast, 30 mismatch samples each, clear of the trip points by three standard deviations
  (the design review, issue 6, case 3).

# swing_det

not built yet: step 2 of the plan

Two sg13_lv_nmos pull-downs, gates on VTEST, sources on the watched legs P and N, drains on VDET
(the architecture, section 3).

## Requirements

- Detector devices sized for matching, W L >= 0.5 um2 (the architecture, section 3).
- VTEST is never a level chosen per corner: a tester cannot know a die's corner. It is made on the
  die by a replica, a device like this cell's whose source sits on a replica leg at a gate's normal
  low level (a leg built like cml_buf's, its tail on VBN) and which is forced to a reference
  current; its gate gives VTEST, and the tester sets only the reference current. The replica is
  sized so that its own mismatch takes a small part of the margin; which cell holds it (bias_ref or
  det_load) is settled in step 2. Why: in the review run of 2026-12-19
  (`python3 benches/review/run.py`) an ss and an ff die at 1.08 V and 125 C needed levels 211 mV
  apart, and no one VTEST parted the fault-free from the faulty groups on both (the design review,
  issue 6, case 1).
- The detector rows (excursion, false flags, 30 mismatch samples) also hold at ss and at ff with
  1.08 V, 125 C and the same VTEST rule, besides the configuration's own corners.

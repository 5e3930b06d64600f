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

## Layout

Drawn by `cmlgen cell cells/swing_det` from swing_det.sym.toml: 3.36 um wide, seven 0.48 um
columns, the narrowest the run fits (its Activ ends 0.15 um past the outer strips' columns).

- One sg13_lv_nmos run from column 1: P (1), MN_P's gate on VTEST (2), the shared drain VDET over
  two columns (3 and 4), MN_N's gate on VTEST (5), N (6). Each gate has its own poly contact on
  track 5. The drain takes two columns so that the legs' pins can sit on adjacent columns equally
  far from both sources: with a one-column drain P and N lie four columns apart, and the fan's
  legs would differ by 0.48 um, past the router's 0.24 um limit.
- Pins: P on Metal2 column 3 and N on column 4, a pair (fan), their Via1s side by side on Metal1
  track 4 above the strips; each leg runs two columns out on Metal1 to its source's column, where
  the router joins the strip to it. Both legs are reached from Metal3 on tracks 3 and 4, between
  the VTEST (2) and VBN (5) rails.
- VTEST: the two gate contacts joined on Metal1 track 5, down on Metal2 column 5 to the VTEST rail.
  VDET: from the drain strip on Metal1 track 3 to column 2, up on Metal2 column 2 to the VDET rail
  (track 8). VBN passes through on its rail and touches nothing.

# The tiler

not built yet: step 5 of the plan

Reads a tiling spec, places rows, puts one swing_det on every gate output, closes every group with
a det_load (at most K detectors a group), adds taps and ends, and routes (the architecture,
section 4).

## Requirements

- Sharing limit. The sharing bench writes to reports/sharing.toml, with its run, the smallest N
  over typ, slow and fast (fast: ff, 1.32 V, -40 C), each over at least 30 mismatch samples, at
  which every sample flags the faulty gate and no fault-free group, and the fault-free and faulty
  groups' VDET both clear the comparator's trip points by three standard deviations of the
  samples. It names the corners and the sample count at each.
- The tiler refuses K above that N, stops when the file is missing (as planned), and refuses a file
  that lacks one of the three corners or has fewer than 30 samples at any.
- Why: the largest N found in the nominal circuit leaves the fault-free group less than one gate's
  current under the trip. In the review run of 2026-12-19 (`python3 benches/review/run.py`, ss,
  1.08 V, 125 C), one gate more at N = 45 was 2.2 % of the group's current (0.74 mV of common leg
  level), the group current of 45 detectors spread 2.3 % from their mismatch alone, and 50 % of
  fault-free groups at that N flagged (the design review, issue 6, case 3).
- Counting detectors. Each swing_det inside a cell counts in K beside the one the tiler places on
  the cell's output; a cml_dff counts as two (the design review, issue 6, case 4). The count inside
  a cell is read from its CDL.
- A group may mix gate types only because each gate cell keeps its low level inside the band the
  detector bench reports (the design review, issue 6, case 2); the tiler adds no rule of its own
  for it.

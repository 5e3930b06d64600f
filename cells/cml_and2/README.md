# cml_and2

not built yet: step 8 of the plan

Stacked pairs: A drives the upper pair, B the lower; ports A A_N B B_N Y Y_N besides the rails
(the architecture, section 3).

## Requirements

- At every corner, the normal low level of each leg, for every input vector, sits inside the band
  around cml_buf's low that the detector bench reports, with mismatch and comparator offset paid
  from the same band; the design aims at the band's middle. Why: a detector senses the absolute
  level, so a higher low hides a drop. In the review run of 2026-12-19
  (`python3 benches/review/run.py`; ss, 1.08 V, 125 C) a leg at a 300 mV swing beside cml_buf's
  400 mV had to drop 204 mV before the flag set, and the band with no margin left was 46 mV above
  to 26 mV below cml_buf's low (the design review, issue 6, case 2).
- The detector rows (excursion at most 150 mV, no false flag, 30 mismatch samples) hold with one
  cml_and2 among 15 cml_buf on one det_load and with 16 cml_and2, at every corner.
- At least 300 mV of swing at slow (the architecture, section 3) still holds; the band above is the
  stricter of the two.

# det_load

Datasheet stub, written by hand from the study below. The generated datasheet (from signoff's
report) replaces it in step 4 of the architecture's order of work.

## Circuit

The shared load of one detector group and its comparator. It ends its group, so its VDET rail
reaches its left edge only. Netlist: `det_load.cdl` (by hand, apart from the layout).

- The load from VDD to VDET: R0, two sg13_lv_pmos in series held on by their gates at VSS, which
  act as a resistor; MP_D, a diode-connected clamp in parallel; C0 (MN_C0), a MOS capacitor on
  VDET, which averages the detectors' current over a data stream.
- The reference: R0's two devices again, four fingers each (R0 / 4), from VDD to VREF, carrying
  the current of two VBN stacks, so that the comparator trips when the group draws a quarter of
  the stacks' current, whatever R0 is at the die. While FLAG is high, MN_S switches stack B off,
  which gives the hysteresis.
- The comparator: an NMOS pair (VDET against VREF) with a PMOS mirror load, a PMOS gain stage and
  two inverters. The pair and the gain stage run from VDD; the inverters run from VTEST, so that
  FLAG swings between VSS and VTEST.
- Normal mode (VTEST at 0 V): the lowest device of stack A and the top devices of the pair's tail
  and of the gain stage's sink have their gates on VTEST, so no branch conducts. MN_K, a
  sg13_lv_nmos on VBN, holds FLAG at VSS while the inverters have no supply.

The load hangs from VDD, not from VTEST. The detectors' drains then sit 55 to 85 mV below VDD at
the trip (below: Figures), far above every leg, so a fault-free detector stays saturated at every
die, and the detector on a leg at its high level stays off. With the load on VTEST, VDET fell below the
fault-free legs' low at the ff die, 1.08 V, 125 C (below: Study).

## Sizes

| part | size | why |
| --- | --- | --- |
| R0 (MP_R0A, MP_R0B) | sg13_lv_pmos w 0.15 um, l 0.5 um, two in series | the highest resistance the PMOS band takes in two columns; at the trip it drops VDET by 55 to 85 mV, against the pair's offset |
| reference (MP_RRA, MP_RRB) | R0's devices, four fingers each | R0 / 4: the trip at a quarter of the stacks' current, with equal drops across R0 and the reference, so that R0's curvature cancels |
| stacks A and B | four sg13_lv_nmos in series each, w 0.3 and 0.15 um, l 0.5 um | a few uA from VBN without a gate longer than the compactor's 0.5 um; B is half of A |
| pair (MN_1A/1B, MN_2A/2B) | w 1 um, l 0.5 um, two in series a side | matching |
| mirror and gain stage (MP_1, MP_2, MP_G) | w 3.6 um, l 0.5 um, four fingers each | MP_G equal to MP_2 and its sink half the tail, so that the gain stage switches where the pair balances |
| MP_D | w 0.3 um, l 0.5 um | a clamp only, far past the trip |
| C0 (MN_C0) | w 3.1 um, l 0.5 um, two fingers | about 13 fF of gate on VDET |
| MN_K | w 0.3 um, l 0.5 um, on VBN | holds FLAG low in normal mode; in test mode it draws from VTEST only while FLAG is high |

## Figures

The det_load bench (benches/det_load.sp) forces VDET below VDD and sweeps it down and back up, then
steps it from 10 mV short of the rising trip to 10 mV past the falling one. The figures below are
the nominal samples of the cells' signoff run (typ, slow; 2026-12-20) and of `make detection` (the
ff dies, with the kit's bcs resistors and capacitors; 2026-12-21), on the extracted cells (VTEST by
the replica rule, ITREF 20 nA, IREF 94 uA). The spread over 30 samples at the ff dies is in
reports/detection.md.

| die | VTEST | falling trip (FLAG sets) | rising trip (FLAG clears) | hysteresis | answer 10 mV past the trip |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1048.5 mV | 1138.5 mV | 1158.5 mV | 20.0 mV | 23.8 ns |
| slow_1p08V_125C | 864.5 mV | 999.5 mV | 1025.5 mV | 26.0 mV | 31.8 ns |
| ff_1p08V_125C | 803.2 mV | 995.0 mV | 1024.5 mV | 29.5 mV | 22.3 ns |
| ff_1p32V_m40C | 1203.3 mV | 1265.0 mV | 1283.5 mV | 18.5 mV | 18.0 ns |

At 5 mV past the trip the answer took 34.8, 46.2, 32.0 and 27.4 ns at the same four dies, the ff
dies then with the kit's typical resistors and capacitors (an earlier form of the bench, same
cells, 2026-12-20); the false-flag stream is sized for 10 mV.

The hand check at slow (`make test-hand` on the cells' signoff run of 2026-12-20) measures the trip
current T = 666 nA against one fault-free detector's I0 = 25.6 nA, so 26 detectors trip it alone.

In normal mode, with 16 gates and their swing_det on it, det_load draws 0.97 nA from VDD at typ and
1.84 nA at slow, VTEST carries 10 pA and 122 pA, and FLAG sits under 0.01 mV (the same hand
check). A schematic run of the hand check's normal-mode deck at the ff die, 1.08 V, 125 C gave 47 nA
from VDD, the off devices' leakage at that die.

## Study

The first det_load ran its load, reference and comparator from VTEST. Its rows held at typ and
slow, but at the ff die, 1.08 V, 125 C the replica put VTEST only 98 mV above a gate's normal low,
and the load dropped VDET 158 mV below VTEST at the trip (`signoff sim` of the detector and det_load
benches at c9a43b9 with the two ff dies added, 2026-12-20). VDET then sat 60 mV below the
fault-free legs' low, the detectors on the high legs conducted into VDET, and the smallest flagged
drop was 264.3 mV against the limit of 150 mV.

Moving the load and the comparator to VDD takes VTEST's offset out of the drains' headroom, which
now follows VDD, not the die's thresholds. The inverters stay on VTEST, so FLAG needs no level
shift, and the VTEST-gated devices keep normal mode free of current. The stacks' sizes were left as
they were. In static operating-point runs of the schematic group at the four dies (a scratch
script, not kept in the project), a stack A of 0.4 um in place of 0.3 um raised the trip current
by about a fifth, and with it the margin against false flags, but it raised the smallest flagged
drop by 5 to 20 mV at the nominal sample; with 0.3 um, the largest drop over 30 mismatch samples
was already within 8 to 17 mV of the limit. The figures of the four dies are in
reports/detection.md and in swing_det's datasheet.

MN_K was added when the hand check found FLAG floating at 129 mV at slow in normal mode: with the
gain stage on VDD, its output floats high when VTEST is 0 V, FLAG_N is held low, and nothing
held FLAG.

## Requirements

- VTEST comes from the replica rule in swing_det's description, never from a level chosen per die
  (the benches hold the replica: benches/replica.inc).
- The detector and det_load rows hold at typ, slow and the two ff dies of signoff/detection.toml,
  each die with the kit's resistor and capacitor sections of its specification corner, 30
  mismatch samples each (`make detection`, reports/detection.md).
- The answer 10 mV past the falling trip stays within 40 ns (signoff's row det_load_response), so
  that the detector bench's false-flag stream of 63.5 ns outlasts it.
- The comparator works from the lowest VTEST the replica rule gives over the four dies: 761 mV
  at ff, 1.08 V, 125 C (only the inverters and the VTEST-gated devices see VTEST).
- For every gate type: one of that type among 15 cml_buf on one det_load, and 16 of that type; the
  band around cml_buf's normal low that a gate type may take (the design review, issue 6, case 2).
- The sharing bench follows the sharing rule in the tiler's description: the smallest N over typ,
  slow and fast, 30 mismatch samples each, clear of the trip points by three standard deviations
  (the design review, issue 6, case 3).

## Layout

Drawn by `cmlgen cell cells/det_load` from det_load.sym.toml, 29.76 um wide (62 columns): the
sg13_lv_nmos row sets the width. The sg13_lv_pmos runs lie in the NWell above, their sources on
VDD strips that the router joins to the top rail. No well tie: cml_tap ties the NWell to VDD. FLAG
is a single pin on Metal2 column 41, reached from Metal3 on tracks 4, 6 and 7. The symbolic cell
lists every run.

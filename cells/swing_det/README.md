# swing_det

Datasheet stub, written by hand from the study below. The generated datasheet (from the extracted
Liberty and signoff's report) replaces it in step 4 of the architecture's order of work.

## Circuit

Two sg13_lv_nmos pull-downs, gates on VTEST, sources on the watched legs P and N, drains on VDET
(the architecture, section 3). In test mode VTEST sits one detector's gate-source voltage above a
gate's normal low level, so a device on a leg at its normal low draws a small current I0 through
VDET into det_load, and a leg that drops below that level draws ten times more for every S of
drop (S, the subthreshold slope). A leg at its high level draws nothing. In normal mode VTEST is
0 V and both devices are off. Netlist: `swing_det.cdl` (by hand, apart from the layout).

## Sizes

| part | size | why |
| --- | --- | --- |
| MN_P, MN_N | w 1 um, l 0.5 um, one finger each | W L = 0.5 um2, for matching (design review DR8): the detector's threshold mismatch moves I0 by its gate slope, and a group's fault-free current and a faulty leg's current are told apart by a factor of 2 to 3 only; l 0.5 um is the longest gate the compactor's 0.48 um columns take |
| I0 | about 20 nA a fault-free detector (ITREF, the replica's current) | low enough that a 150 mV drop stays in weak inversion: at slow the slope over those 150 mV is 89.6 mV a decade (the hand check's run below), so a 150 mV fault draws some 47 times I0 (10^(150 / 89.6)); a larger I0 would take the faulty device out of weak inversion, where its current grows more slowly with the drop |

## Study

The sizes were chosen on schematic runs of the detector bench (benches/detector.sp, signoff's
[[bench]] detector: `signoff sim signoff/cml.toml detector --schematic`, 2026-12-20) before layout,
with det_load's comparator sized alongside (det_load's datasheet). The leak search of those runs
read some points at a smaller leak than it recorded (fixed since; benches/detector.sp says how),
so their excursions are not quoted here; the figures below are from the extracted cells.

## Figures on the extracted cells

The detector bench (benches/detector.sp): 16 cml_buf with their swing_det on one det_load, VTEST
by the replica rule at ITREF 20 nA, IREF 94 uA, a tail leak on stage 8 ramped until FLAG sets,
each leg alone, then 127 bits of PRBS-7 at 2 Gb/s (63.5 ns) with no leak. Typ is from `signoff run
signoff/cml.toml`, the other dies from `make detection` (`signoff sim signoff/detection.toml
detector --corner slow_1p08V_125C,ff_1p08V_125C,ff_1p32V_m40C --samples 30`), both 2026-12-21.
Slow loads the kit's wcs resistor and capacitor sections and the ff dies bcs. reports/detection.md
holds the whole table.

| die | smallest flagged drop, nominal | over 30 mismatch samples | false flags | VTEST where FLAG sets, pol 1 | a gate's normal low |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 93.3 mV | 73.1 to 125.3 mV | 0 in every sample | 1049.3 mV | 786.3 mV |
| slow_1p08V_125C | 92.1 mV | 73.3 to 118.3 mV | 0 in every sample | 865.0 mV | 664.2 mV |
| ff_1p08V_125C | 119.6 mV | 101.6 to 144.6 mV | 0 in every sample | 803.6 mV | 709.0 mV |
| ff_1p32V_m40C | 90.8 mV | 70.3 to 125.6 mV | 0 in every sample | 1203.9 mV | 918.6 mV |

The limit is 150 mV (stretch 110 mV) and no false flag. At ff_1p08V_125C the nominal sample misses
the stretch (signoff/pending), and the largest sample is 5.4 mV inside the limit. With the kit's
typical resistors and capacitors the ff dies gave 99.2 and 85.5 mV (2026-12-20). The bcs section
gives rppd 10 % less sheet resistance (234 against 260 ohm), and a gate's normal low sits 46 mV
higher at ff_1p08V_125C.

The hand check's second simulation at slow (`make test-hand`, on the cells' signoff run, same
date): one gate's detector draws I0 = 25.6 nA with its drain at det_load's trip level, a detector
in saturation at a normal low 19.9 nA, and its slope over the 150 mV below that level is 89.6 mV a
decade.

Under the data stream a group draws less than in a static state, because each leg leaves its low
level at every edge. The bench cases detector_stream_leak_just_past and _just_short apply stage
8's leak at 1.1 and 0.9 times the one that set FLAG on the ramp, 1 ns into the stream, on the
schematic at typ: FLAG rises at 33.5 ns with the first and never with the second. Scratch runs of
the same two decks on the extracted cells at the four dies (2026-12-20, the ff dies with the kit's
typical resistors and capacitors, not kept) gave FLAG within
the stream at 1.1 times the leak at ff, 1.32 V, -40 C only (35.6 ns), at 1.2 times at typ too
(33.1 ns), and at 1.3 times at every die (typ 25.0, slow 53.2, ff 1.08 V 125 C 37.1, ff 1.32 V
-40 C 17.3 ns), and never at 0.9 times. Scaled from the flagged drop, not measured, a leak 1.3
times the flagged one drops the leg by some 120 to 130 mV at the hot dies, under the limit.

## Requirements

- Detector devices sized for matching, W L >= 0.5 um2 (the architecture, section 3).
- VTEST is never a level chosen per corner: a tester cannot know a die's corner. It is made on the
  die by a replica, a device like this cell's whose source sits on a replica leg at a gate's normal
  low level (a leg built like cml_buf's, its tail on VBN) and which is forced to a reference
  current; its gate gives VTEST, and the tester sets only the reference current. The replica is
  sized so that its own mismatch takes a small part of the margin. The benches hold it
  (benches/replica.inc: eight replica legs, eight detector devices forced to ITREF each, an ideal
  unity buffer standing for the tester's force-and-sense); no cell holds it yet, and its buffer is
  not designed (signoff/pending, review:vtest_replica). Why: in the review run of 2026-12-19
  (`python3 benches/review/run.py`) an ss and an ff die at 1.08 V and 125 C needed levels 211 mV
  apart, and no one VTEST parted the fault-free from the faulty groups on both (the design review,
  issue 6, case 1).
- The detector rows (excursion, false flags, 30 mismatch samples) also hold at slow and at the two
  ff dies of signoff/detection.toml, with the same VTEST rule and the resistor and capacitor
  sections of the specification's corners (`make detection`).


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

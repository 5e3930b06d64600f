# det_load

Datasheet stub, written by hand from the study below. The generated datasheet (from signoff's
report) replaces it in step 4 of the architecture's order of work.

## Circuit

The shared load of one detector group and its comparator (the architecture, section 3); it ends
its group, so its VDET rail reaches its left edge only (design review DR4). Everything runs from
VTEST: in normal mode (VTEST at 0 V) nothing conducts and FLAG is low. Netlist: `det_load.cdl` (by
hand, apart from the layout).

- The load from VTEST to VDET: R0, two sg13_lv_pmos in series held on by their gates at VSS, so
  that it acts as a resistor of about 90 kOhm at typ; MP_D, the diode-connected device in
  parallel, which clamps VDET under a large fault; C0 (MN_C0), a MOS capacitor on VDET, which
  averages the detectors' current over a toggling data stream.
- The reference: R0's two devices again, four fingers each (R0/4), from VTEST to VREF, carrying
  the current of two VBN stacks (four 0.5 um devices in series each); so the comparator trips when
  the group's current reaches a quarter of the stacks' current, whatever R0 is at the corner.
  While FLAG is high, MN_S switches one stack off: the hysteresis.
- The comparator: an NMOS pair (VDET against VREF, two 1 um devices in series a side) with a PMOS
  mirror load on a VBN-stack tail; a PMOS gain stage on a VBN-stack sink, since the pair's output
  cannot fall below its common source; two inverters give FLAG and FLAG_N, full swing between VSS
  and VTEST.

Two departures from the architecture's words, both for what the circuit needs:
- R0 is a PMOS held on, not an rppd. The detectors' drains must stay above their sources (a
  gate's normal low) by some 50 mV, which leaves the load 100 to 150 mV of drop at the trip
  current, about 0.6 uA: some 90 kOhm to 200 kOhm. An rppd of 90 kOhm is some 350 squares
  (260 ohm a square at typ), 175 um long at 0.5 um wide; no cell holds it. The reference uses the
  same devices, so R0's spread over corners does not move the trip current.
- C0 runs from VDET to VSS, not to VTEST: VTEST is a supply, so for the data stream's ripple both
  are grounds, and a gate on VDET (some 0.7 to 1 V) keeps the MOS capacitor's channel formed.

## Sizes

| part | size | why |
| --- | --- | --- |
| R0 (MP_R0A, MP_R0B) | sg13_lv_pmos w 0.15 um, l 0.5 um, two in series | the highest resistance the PMOS band takes in two columns: about 90 kOhm at typ, so the trip drops VDET by 70 mV at typ and 130 mV at slow (below), while the detectors' drains stay 71 mV above a gate's normal low at the slow trip |
| reference (MP_RRA, MP_RRB) | R0's devices, four fingers each | R0 / 4: the trip at a quarter of the stacks' current, with equal drops across R0 and the reference at the trip, so that R0's curvature cancels |
| VBN stacks A and B | four sg13_lv_nmos in series each, w 0.3 and 0.15 um, l 0.5 um | a few uA from VBN without a device longer than the compactor's 0.5 um gates; B is half of A, so the hysteresis is a third of the trip's current |
| pair (MN_1A/1B, MN_2A/2B) | w 1 um, l 0.5 um, two in series a side | matching: the pair's offset moves the trip by its share of the 70 mV drop. In the first study (a 0.15 um pair, one replica leg) 12 of 30 mismatch samples flagged with no fault; by hand, the design review's mismatch figure (DR8) scaled by area puts that pair's offset at some 14 mV rms, the largest share; the small W / L (0.5) keeps the pair's common source low enough that the pair stays saturated at slow |
| mirror and gain stage (MP_1, MP_2, MP_G) | w 3.6 um, l 0.5 um, four 0.9 um fingers each | MP_G equal to MP_2 and its sink half the tail, so that the gain stage switches where the pair balances (a smaller MP_G put the trip 48 mV of VDET away from VREF in the first study) |
| MP_D | w 0.3 um, l 0.5 um | a clamp only: it conducts once VDET falls some 0.4 V below VTEST, far past the trip |
| C0 (MN_C0) | w 3.1 um, l 0.5 um, two fingers | some 13 fF of gate on VDET by hand (1.55 um2 at about 8.5 fF/um2); not sized by a run: the false-flag count of the detector bench is the figure that judges it |

## Figures

On the extracted cells, `signoff sim signoff/cml.toml det_load` and
`python3 benches/hand/check.py --sim build/signoff --work build/hand`, 2026-12-20 (VTEST by the
replica rule, ITREF 20 nA, IREF 94 uA):

| corner | VTEST | falling trip (FLAG sets) | rising trip (FLAG clears) | hysteresis | trip current |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1048.5 mV | 978.5 mV | 1003.0 mV | 24.5 mV | not measured |
| slow_1p08V_125C | 864.5 mV | 735.0 mV | 784.0 mV | 49.0 mV | 602 nA (58 fault-free gates at 10.4 nA each) |

In normal mode (VTEST at 0 V), with four gates and their swing_det on it, VTEST carries 4.9 pA at
typ and 1.44 nA at slow (the NWell's junctions, at 125 C), and FLAG sits at 0.2 and 11.4 mV (the
hand check's run above).

## Study

The first sizes came from schematic runs of the three benches (`signoff sim signoff/cml.toml
det_load --schematic`, and `detector`, 2026-12-20) on a provisional circuit, changed in turn as
the table above says: a first comparator whose output could not reach its inverter's threshold
(the pair's output stays above its common source) never set FLAG at typ; the gain stage fixed
that; its first size left a 48 mV offset; the narrow pair let 12 of 30 mismatch samples flag with
no fault; one replica leg added its own mismatch to every sample, hence eight. The leak search of
those detector runs read some points at a smaller leak than it recorded (fixed since;
benches/detector.sp says how), so their excursions are not quoted; the figures above are from the
extracted cells.

## Requirements

- VTEST comes from the replica rule in swing_det's description, never from a per-corner level
  (the benches hold the replica: benches/replica.inc).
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

## Layout

Drawn by `cmlgen cell cells/det_load` from det_load.sym.toml, 28.80 um wide (60 columns): the
sg13_lv_nmos row sets the width (five runs of four finger widths); the sg13_lv_pmos runs lie in the
NWell above. No well tie: cml_tap ties the NWell to VDD. FLAG is a single pin on Metal2 column 39,
reached from Metal3 on tracks 4, 6 and 7. The symbolic cell's header lists every run.

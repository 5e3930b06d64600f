# bias_ref

Datasheet stub, written by hand. The generated datasheet (from signoff's report) replaces it in
step 4 of the architecture's order of work.

## Circuit

A current mirror (the architecture, section 3, Bias). The outside current into IREF flows through
MN_D, two fingers of cml_buf's tail finger (w 1.55 um, l 0.26 um) wired as a diode; every
four-finger tail on the VBN rail mirrors it 2:1. XR_F, an rppd like cml_buf's loads, runs from
IREF to VBN. It carries no DC current: it keeps the pin and the rail two nets, and with the tails'
gate capacitance on VBN it makes a low-pass between the IREF line and the tails (its corner is not
measured yet). Netlist: `bias_ref.cdl` (by hand, apart from the layout).

## Tail current and swing

| item | value | why |
| --- | --- | --- |
| IREF | 94 uA from outside | twice the 47 uA that cml_buf's sizing put into one tail finger, since MN_D has two: VBN is then the one the library's fixture gives every cell in signoff's logic check |
| tail current | about 175 uA a gate at typ (cml_buf's datasheet, Sizes: 174.3 uA in the extracted chain of the architecture, section 11) | 2:1 of IREF, less the mirror's error: the tails sit at a lower Vds than MN_D |
| swing | 414 mV at typ, 416 mV at slow | a gate's normal low in the detector bench on the extracted cells (`signoff sim signoff/cml.toml detector --samples 0`, 2026-12-20: 786.3 mV at 1.20 V, 664.2 mV at 1.08 V) |

How the swing stays in its 300 to 500 mV window: it is the tail current times the rppd load. The
tail current follows IREF, which the tester or the die supplies as a fixed current; the load moves
about +-10 % between the kit's res corners (rppd sheet 234, 260 and 286 ohm, cornerRES.lib), and
at slow the mirror gives some 9 % less tail current (cml_buf's datasheet), which offsets most of
the higher sheet resistance. So at the configuration's corners the swing is 414 and 416 mV; an
IREF within about -25 % and +20 % of 94 uA keeps a 415 mV swing inside the window (300 / 415 and
500 / 415 of the nominal current, by proportion, not by a run). No run at the fast corner or at
other IREF values has been made.

## Requirements

- The replica that makes VTEST on the die (the design review, issue 6, case 1; swing_det's
  description) is not in this cell yet: the benches hold it (benches/replica.inc), with an ideal
  unity buffer standing for the tester's force-and-sense (signoff/pending, review:vtest_replica).
  If it lands here, it holds legs built like cml_buf's and detector-like devices forced to a
  reference current; the tester sets only that current.
- VBN touches Metal1 only in one via landing (the design review, DR2): the diode strap is on IREF,
  and VBN reaches XR_F's head through a single landing and Metal2 (Layout, below).

## Layout

Drawn by `cmlgen cell cells/bias_ref` from bias_ref.sym.toml: 6.72 um wide, fourteen 0.48 um
columns. XR_F's pSD spans 5.615 um from one head's column (0.33 um before it to 5.285 um past
it), so in thirteen columns (6.24 um) it comes within 0.155 um, half of pSD_b, of a side for
every column its head may take; with fourteen it keeps 0.63 and 0.475 um.

- MN_D: one sg13_lv_nmos run from column 8, VSS (8), gate (9), IREF (10), gate (11), VSS (12),
  both fingers' gates joined by a poly bar on track 5 and contacted at column 11; the VSS strips
  join the VSS rail on Metal1.
- XR_F: an rppd in the NWell along track 8 (body centre y = 3.36 um), its VBN head at column 2 and
  its IREF head 4.955 um east, 0.155 um past column 12. VBN touches Metal1 only in that head's one
  via landing (0.29 x 0.315 um, design review DR2): the contact sits on track 8 under a Via1, and
  Metal2 on column 2 takes it down to the VBN rail on track 5. The IREF head's Metal1 runs out to
  column 12, and the router joins it on Metal1 down column 12 to the gate contact and the drain.
- Pin: IREF, a single pin on Metal2 column 10 over the diode's drain strip, reached from Metal3
  on tracks 3 and 4, between the VTEST (2) and VBN (5) rails. VTEST and VDET pass through.

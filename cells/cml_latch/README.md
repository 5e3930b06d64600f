# cml_latch

Datasheet stub, written by hand from the schematic sizing study. The generated datasheet (from the
extracted Liberty) replaces it in step 4 of the architecture's order of work.

## Circuit

A CML D latch of sg13_lv_nmos devices in two levels. The data pair (the device gated by D drives
Q_N, the one gated by D_N drives Q) has its sources at S1. The hold pair is cross-coupled (the
device gated by Q drives Q_N, the one gated by Q_N drives Q) and has its sources at S2. The clock
pair below joins S1 (gate CK) and S2 (gate CK_N) to TAIL, and one tail device from TAIL to VSS,
gated by VBN, mirrors bias_ref. Two rppd loads, VDD to Q and VDD to Q_N, set the swing as in
cml_buf. While CK is high the latch is transparent and Q follows D. While CK is low the hold pair
keeps the state. VTEST and VDET pass through and touch no device. The netlist is `cml_latch.cdl`,
written by hand apart from the layout.

| port | direction | function |
| --- | --- | --- |
| D, D_N | input | data, a CML pair |
| CK, CK_N | input | clock, transparent while CK is high |
| Q, Q_N | output | CML pair, Q follows D |
| VBN | input | tail bias from bias_ref |
| VDD, VSS | supply | |
| VTEST, VDET | pass-through | detector rails |

## Sizes

| part | size | why |
| --- | --- | --- |
| tail current | 162.9 uA at typ (IREF 47 uA into one cml_buf tail finger wired as a diode, 1.55 um / 0.26 um) | cml_buf's reference, unchanged. MN_T's width and length set the ratio to it. |
| data pair MN_D, MN_D_N | w 1.55 um, l 0.13 um, one finger per side | The layout has room for one finger per side beside the two-finger hold pair in the shared run. The on device's Vgs (837.3 mV at slow) sets the tail's headroom, as the hand check below shows. |
| hold pair MN_H, MN_H_N | w 3.1 um, l 0.13 um, two fingers of 1.55 um per side | With one finger (row wh155 below) the hold swing after D changes falls to 279.4 mV at typ, 162.3 mV at slow and 297.8 mV at fast, out of the window at every corner. |
| clock pair MN_CK, MN_CK_N | w 3.1 um, l 0.13 um, two fingers of 1.55 um per side | cml_buf's pair. It works as a switch in triode (Vds 67.1 mV at slow). Not swept in this study. |
| tail MN_T | w 6.2 um, l 0.36 um, four fingers of 1.55 um | The widest the layout allows. Of the three lengths swept with their loads, 0.36 um keeps the most swing at slow (353.6 mV against 328.0 mV at 0.26 um and 343.4 mV at 0.5 um). The tail leaves saturation at slow at every length of the sweep. |
| loads XR_Q, XR_Q_N | rppd w 0.5 um, l 4.95 um, b 0 | 2.653 kohm at typ, which puts the transparent swing at 417.5 mV, high in the window as cml_buf's 415.1 mV. |

The swing is the current into the steered leg times the load, less the off data device's current
times the load on the other leg. At slow that is (124.9 - 2.4) uA less 2.4 uA, times 2.949 kohm,
which gives 354.2 mV against the measured 353.6 mV. The tail current falls more from typ to slow
than cml_buf's (0.77 of typ against 0.91) because the latch's tail leaves saturation at slow.

## Study

Bench `benches/cml_latch_sizing.sp`, runner `benches/cml_latch_sizing.py`. One cml_latch (schematic,
the sizes read from `cml_latch.cdl`) on its own VDD and VSS sources, loaded by one cml_buf (the
sizes of `cml_buf.cdl`) and an assumed 3 fF of wiring on each leg. CK and D come from ideal
differential sources at CML levels (high VDD, low VDD - 410 mV, 20 ps edges). CK has a 1 ns period
and is high in the first half of each period. D toggles once a period, 250 ps into the hold half, so
it changes only while the latch holds. A second latch of the same size, with CK held high, sees the
same D and gives the delay from D to Q while transparent. VBN comes from an ideal 47 uA into a
diode-connected sg13_lv_nmos of one cml_buf tail finger (1.55 um / 0.26 um) and biases every tail.

The transient runs 4 ns at a 1 ps maximum step, and the figures come from its third and fourth
periods. The transparent levels are the mean over the last 200 ps of the transparent half. The hold
levels are the mean over the 150 ps before D changes and over the last 100 ps of the hold half,
after D has changed. Delays run from the crossing of the input pair to the crossing of the output
pair. CK to Q is taken as the latch opens on new data. The supply current is the latch's own, mean
and peak to peak over 2 to 4 ns. The operating points are those with the latch transparent and D
high (the device gated by D on). Steering is the share of the tail current that the on data device
carries. The models are loaded as the kit loads them, with the kit's `.spiceinit` beside the deck,
PDK=ihp-sg13g2, `.lib cornerMOSlv.lib` and `.lib cornerRES.lib`. Each corner runs in its own folder
under build/sizing_latch/ with one ngspice thread. The runner exits 2 when any swing is outside 300
to 500 mV, and it judges no delay.

Run: `python3 benches/cml_latch_sizing.py`, 2026-12-21, ngspice-45, kit at $PDK_ROOT/ihp-sg13g2.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| corner | tt, res_typ, 1.20 V, 25 C | ss, res_wcs, 1.08 V, 125 C | ff, res_bcs, 1.32 V, -40 C |
| Q high / low, transparent (mV) | 1192.7 / 775.1 | 1072.7 / 719.2 | 1313.1 / 879.1 |
| Q_N high / low, transparent (mV) | 1192.7 / 775.1 | 1072.7 / 719.2 | 1313.1 / 879.1 |
| swing transparent, Q / Q_N (mV) | 417.5 / 417.5 | 353.6 / 353.6 | 434.0 / 434.0 |
| swing in hold before D changes, Q / Q_N (mV) | 453.9 / 453.9 | 400.7 / 400.7 | 466.0 / 466.0 |
| swing in hold after D changes, Q / Q_N (mV) | 418.9 / 418.9 | 361.8 / 361.8 | 432.4 / 432.4 |
| CK to Q, rise / fall (ps) | 53.6 / 53.6 | 60.7 / 60.7 | 49.2 / 49.2 |
| D to Q transparent, rise / fall (ps) | 37.8 / 37.8 | 42.7 / 42.7 | 34.8 / 34.8 |
| tail current, operating point (uA) | 162.9 | 124.9 | 187.3 |
| supply current, mean over two periods (uA) | 165.6 | 131.0 | 189.4 |
| supply current, peak to peak (uA) | 46.6 | 33.2 | 55.6 |
| power, mean supply current x VDD (uW) | 198.7 | 141.5 | 250.0 |
| load resistance (kohm) | 2.653 | 2.949 | 2.390 |
| data device Vgs / Vds / Vdsat (mV) | 863.4 / 438.6 / 312.3 | 837.3 / 476.1 / 304.1 | 863.7 / 423.0 / 325.2 |
| clock device Vds / Vdsat (mV) | 67.0 / 353.0 | 67.1 / 339.3 | 68.7 / 372.8 |
| tail Vds / Vdsat (mV) | 269.6 / 242.2 | 175.6 / 296.1 | 387.6 / 213.9 |
| steering, on data device (%) | 91.2 | 90.3 | 91.2 |
| off data device current (uA) | 2.7 | 2.4 | 2.9 |
| off clock device current (uA) | 11.7 | 9.7 | 13.6 |

Every swing is inside the 300 to 500 mV window at every corner. Vdsat is the model's own saturation
voltage (PSP vdss) at the operating point. The hold swing before D changes is the largest of the
three. In hold the two-finger hold device needs less Vgs than the one-finger data device, which
leaves the tail more Vds and so more current, and the off clock device's current flows through the
data pair into the held leg while D agrees with the state. Once D has changed, that current goes to
the other leg, and the hold swing falls back to about the transparent one. The supply current's peak
to peak comes from the same change of tail current between the two halves of the period.

### Sweep that chose the sizes

Same date and bench. Each row is `python3 benches/cml_latch_sizing.py --out build/sweep_latch/NAME`
with one --set for each value shown, every other size from `cml_latch.cdl` and IREF 47 uA. The tail
rows change the load length with the tail length. The layout allows no second data finger, so the
data pair is not swept.

| NAME | --set | swing transparent, typ / slow / fast (mV) | swing in hold before D changes, typ / slow / fast (mV) | swing in hold after D changes, typ / slow / fast (mV) | CK to Q typ / slow (ps) | tail typ / slow (uA) | tail Vds / Vdsat at slow (mV) | power typ (uW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lt260 | lt=0.26u lr=4.395u | 370.0 / 333.4 / 368.7 | 400.6 / 374.0 / 393.5 | 369.1 / 328.0 / 367.7 | 50.1 / 54.9 | 160.9 / 132.3 | 167.5 / 273.0 | 196.8 |
| final | (none) | 417.5 / 353.6 / 434.0 | 453.9 / 400.7 / 466.0 | 418.9 / 361.8 / 432.4 | 53.6 / 60.7 | 162.9 / 124.9 | 175.6 / 296.1 | 198.7 |
| lt500 | lt=0.5u lr=5.4u | 416.7 / 343.4 / 444.9 | 448.6 / 384.0 / 474.6 | 419.7 / 355.8 / 444.5 | 58.0 / 66.3 | 148.8 / 110.8 | 194.6 / 314.3 | 181.1 |
| wh155 | wh=1.55u ngh=1 | 419.2 / 354.4 / 435.6 | 420.9 / 323.9 / 442.0 | 279.4 / 162.3 / 297.8 | 34.0 / 27.6 | 162.8 / 124.8 | 175.1 / 296.1 | 194.9 |

The tail is out of saturation at slow in all three tail rows. At 0.26 um the slow current is the
highest (132.3 uA), but cml_buf's shorter load (2.632 kohm at slow) leaves the least swing, 328.0 mV
at slow after D changes. At 0.36 um the longer load (2.949 kohm at slow) more than makes up for the
lower current. At 0.5 um the current falls to 110.8 uA at slow, the slow swing to 343.4 mV, and CK
to Q grows by 5.6 ps at slow. Row wh155 is outside the window at every corner. With one hold finger
per side, the hold swing after D changes falls to 162.3 mV at slow. Its shorter CK to Q only
reflects the weaker state that the opening latch has to overturn.

## Headroom hand check at slow (the architecture, section 3, Levels)

The values come from the slow column above. VDD is 1080 mV and the swing 353.6 mV (transparent, the
least of the slow swings). The data device has Vgs 837.3 mV, Vds 476.1 mV and Vdsat 304.1 mV, the
clock device Vds 67.1 mV and Vdsat 339.3 mV, and the tail Vds 175.6 mV and Vdsat 296.1 mV.

With the upper (data) and lower (clock) devices each at least at its Vdsat, the check needs
VDD(slow) >= swing + Vds(upper) + Vds(lower) + Vdsat(tail):

    353.6 + 304.1 + 339.3 + 296.1 = 1293.1 mV > 1080 mV

The check fails by 213.1 mV, so the latch does not hold with every device saturated at slow.

In the run the data device is saturated with 172.0 mV to spare. The clock pair (the lower pair) runs
out of saturation, at a Vds of 67.1 mV against its Vdsat of 339.3 mV, and still steers. The on data
device carries 90.3 % of the tail current at slow. The off clock device passes 9.7 uA (7.8 %) into
the hold pair, which pulls the same leg while it agrees with D. The off data device passes 2.4 uA
(1.9 %) into the other leg, so 98.1 % of the tail current reaches the steered leg. The 90.3 % is
under the 95 % that the architecture gives as an example for a lower pair out of saturation.

The tail is out of saturation at slow as well, at a Vds of 175.6 mV against its Vdsat of 296.1 mV.
Because the data pair's gate sits at VDD, the tail's Vds is VDD - Vgs(data) - Vds(clock) = 1080 -
837.3 - 67.1 = 175.6 mV whatever the swing, so it is the one-finger data device's Vgs that takes the
headroom. The cost is the tail current at slow, 124.9 uA or 0.77 of typ.

The run `python3 benches/cml_latch_sizing.py` of 2026-12-21 confirms at least 300 mV of swing at
slow on both legs, track and hold. It keeps 353.6 mV on Q and on Q_N while transparent, 400.7 mV in
hold before D changes and 361.8 mV after.

## Layout

Drawn by `cmlgen cell cells/cml_latch` from `cml_latch.sym.toml`: 20.64 x 4.20 um (43 sites),
86.688 um2 (signoff's lvs figure cml_latch.area_um2, `signoff run signoff/cml.toml`, 2026-12-21),
1.39 times cml_buf's area. Two shared-diffusion runs of sg13_lv_nmos lie side by side. The first
holds the data and hold pairs on shared drains (Q_N, MN_H, S2, MN_H, Q_N, MN_D, S1, S1, MN_D_N, Q,
MN_H_N, S2, MN_H_N, Q), so that the drains of the data and hold devices need no wire between them.
The second holds the clock pair on the tail, arranged as cml_buf's pair on its tail. The two rppd
loads lie end to end on one line in the NWell, their near heads under the drains' Metal1 of their
own net.

| pair | kind | pins (columns) | access (Metal3 tracks) | legs, cmlgen's report |
| --- | --- | --- | --- | --- |
| D, D_N | fan | 15, 16 | 3, 4 | 2.16 um each, 1 via each |
| CK, CK_N | fan | 32, 33 | 3, 4 | 2.16 um each, 1 via each |
| Q, Q_N | cross | 18, 19 | 3, 4, 9 | 7.74 um each to the far drain, 4 vias each, 1 twist |

The hold pair is cross-coupled, so its legs cross by definition. Each leg runs on Metal1 track 8
over its drains, changes to Metal3 at its column of the twist (Q on column 18, Q_N on column 17) and
comes down on Metal2 to the other side's gate. Q runs on Metal3 track 7 and Q_N on track 6, so Q
climbs one track less at the twist and one more at its gate, and both legs keep the same length and
four vias. The two Via2s of the twist sit diagonally, at (18, 7) and (17, 6). The output pins are
Q's twist column and Q_N's gate column, so Q lies left of Q_N. The pair check (`make check-pairs`,
2026-12-21) measures 4.140 um from each gate to its near drain and 7.740 um to its far drain, four
vias on every path and one twist on each leg.

## Not done

- The low level does not follow cml_buf's. At slow the latch's low is 719.2 mV against cml_buf's
  661.8 mV (57.4 mV above), because its tail leaves saturation. In the review run of 2026-12-19
  (ss, 1.08 V, 125 C) a detector shared with cml_buf met its excursion limit, with no margin left,
  only for a low from 26 mV below to 46 mV above cml_buf's. At fast the latch's low is 879.1 mV
  against 916.3 mV. signoff/pending holds it under review:low_level_band.

- No extraction. The study is schematic only, with an assumed 3 fF of wiring on each output leg and
  no swing_det load on the outputs.
- No mismatch and no Monte Carlo, no sf or fs corners, and one data pattern at a 1 GHz clock. Setup
  time, hold time and the highest clock rate are not measured.
- bias_ref is not designed. VBN comes from an ideal current into an ideal diode-connected device,
  and the supplies are ideal.
- The study simulates the deck's copies of the circuits. The runner stops if their ports, devices,
  nodes, models or fixed sizes differ from `cml_latch.cdl` and `cml_buf.cdl`, and takes the latch's
  sizes from its CDL.

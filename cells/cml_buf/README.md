# cml_buf

Datasheet stub, written by hand from the schematic sizing study. The generated datasheet (from the
extracted Liberty) replaces it in step 4 of the architecture's order of work.

## Circuit

One differential pair of sg13_lv_nmos: the device gated by A drives Y_N, the one gated by A_N drives
Y, so Y follows A. Their sources meet at TAIL. One sg13_lv_nmos tail from TAIL to VSS, gated by VBN,
which bias_ref sets by a current mirror. Two load resistors of the kit's rppd (unsalicided p+ poly),
VDD to Y and VDD to Y_N, each one straight segment on NWell (body at VDD, tied by cml_tap). The
steered leg is low at VDD - I_tail x R, the other high at VDD: swing = I_tail x R. VTEST and VDET
pass through and touch no device. Netlist: `cml_buf.cdl` (by hand, apart from the layout).

## Sizes

| part | size | why |
| --- | --- | --- |
| tail current | 175 uA at typ (IREF 47 uA into one tail finger wired as a diode, 4:1) | delay times tail current rises only 7 % from 130 to 250 uA in the sweep below, so speed costs power in proportion; 175 uA is the largest current of the sweep whose tail stays saturated at slow (200 uA: Vds 275.0 mV under Vdsat 284.1 mV, and the slow swing falls); 26.7 ps at slow leaves about 13 ps under the 40 ps stretch for layout parasitics, the swing_det on each output and heavier cells |
| pair MN_A, MN_A_N | w 3.1 um, l 0.13 um, 2 fingers of 1.55 um per side | the widest the layout allows: the pair switches fully (off device 1.4 uA of 159.4 uA at slow) and its Vgs is lowest, which leaves the tail its Vds at slow; 2.4 um puts the tail out of saturation at slow and costs 29 mV of slow swing, 1.55 um in one finger costs 107 mV |
| tail MN_T | w 6.2 um, l 0.26 um, 4 fingers of 1.55 um | the widest the layout allows, for the lowest Vdsat; 0.26 um is the longest L of the sweep that keeps the tail saturated at slow (0.36 um: Vds 286.0 mV under Vdsat 305.6 mV); longer than 0.18 um for gate area (matching of the tail current, hence of the swing); over 0.18 to 0.5 um the slow/typ tail current ratio stays at about 0.91 in the sweep |
| loads XR_Y, XR_Y_N | rppd w 0.5 um, l 4.395 um, b 0 | 2.371 kohm at typ, so 175 uA gives 415 mV, high in the 300 to 500 mV window (DR9); inside the 6 um limit |

The swing holds across corners because rppd moves only about +-10 % between res_bcs and res_wcs
(sheet 234 / 260 / 286 ohm, cornerRES.lib) plus a small tempco (tc1 170 ppm/K in resistors_mod.lib):
the load is 2.632 kohm at slow and 2.138 kohm at fast against 2.371 kohm at typ. With the typ tail
current held at slow, the swing would be 175.1 uA x 2.632 kohm = 461 mV; in the study the simple mirror gives 9 % less tail current at
slow (its tail sits at a lower Vds than the diode), which brings the slow swing to 414.7 mV.

## Study

Bench `benches/cml_buf_sizing.sp`, runner `benches/cml_buf_sizing.py`. A chain of four cml_buf
(schematic, the sizes read from `cml_buf.cdl`), each output leg loaded by an assumed 3 fF of wiring,
driven by an ideal differential source at CML levels (high VDD, low VDD - 410 mV, 20 ps edges,
1 ns period). Stage 3 is measured: its levels in the last period, its delay from the crossing of its
input pair to the crossing of its output pair, its currents from its own VDD and VSS sources, and
its operating points with A high (the device gated by A on). VBN comes from an ideal 47 uA into a
diode-connected sg13_lv_nmos of one tail finger (1.55 um / 0.26 um). Models as the kit loads them:
the kit's `.spiceinit` beside the deck, PDK=ihp-sg13g2, `.lib cornerMOSlv.lib` and `.lib
cornerRES.lib`, one ngspice thread a run, one folder a corner under build/sizing/.

Run: `python3 benches/cml_buf_sizing.py`, 2026-12-19, ngspice-45, kit at $PDK_ROOT/ihp-sg13g2.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| corner | tt, res_typ, 1.20 V, 25 C | ss, res_wcs, 1.08 V, 125 C | ff, res_bcs, 1.32 V, -40 C |
| Y high / low (mV) | 1198.8 / 783.8 | 1076.5 / 661.8 | 1319.2 / 916.3 |
| Y_N high / low (mV) | 1198.8 / 783.8 | 1076.5 / 661.8 | 1319.2 / 916.3 |
| swing, each leg (mV) | 415.1 | 414.7 | 402.9 |
| stage delay, rise / fall (ps) | 23.9 / 23.9 | 26.7 / 26.7 | 22.3 / 22.3 |
| tail current, operating point (uA) | 175.1 | 159.4 | 188.2 |
| supply current, mean over a period (uA) | 174.2 | 158.1 | 187.5 |
| supply current, peak to peak in a period (uA) | 25.6 | 20.3 | 28.3 |
| power, mean supply current x VDD (uW) | 209.1 | 170.7 | 247.5 |
| off device current (uA) | 0.6 | 1.4 | 0.5 |
| load resistance (kohm) | 2.371 | 2.632 | 2.138 |
| pair Vgs / Vth / Vds / Vdsat (mV) | 787.7 / 495.8 / 375.3 / 264.1 | 787.9 / 491.9 / 375.6 / 276.7 | 777.7 / 475.2 / 377.2 / 263.9 |
| tail Vgs / Vds / Vdsat (mV) | 577.0 / 410.9 / 223.3 | 614.0 / 288.5 / 273.1 | 538.7 / 541.3 / 197.5 |

In this schematic study every corner is inside the chain16 limits (swing 300 to 500 mV, delay at
most 80 ps) and the 40 ps stretch. Vdsat is the model's own saturation voltage (PSP vdss) at the
operating point.

### Sweep that chose the sizes

Same date and bench; each row is `python3 benches/cml_buf_sizing.py --out build/sweep/NAME` with
the --set values shown, every other size from `cml_buf.cdl` and IREF 47 uA unless set. The current
rows scale rppd l to keep about 415 mV at typ.

| NAME | --set | swing typ / slow / fast (mV) | delay typ / slow (ps) | tail typ / slow (uA) | tail Vds / Vdsat at slow (mV) | power typ (uW) |
| --- | --- | --- | --- | --- | --- | --- |
| i130 | lr=6.010u iref=34.45u | 424.1 / 433.0 / 411.1 | 30.6 / 34.0 | 131.7 / 121.5 | 323.1 / 247.8 | 157.0 |
| i150 | lr=5.175u iref=39.75u | 417.5 / 423.3 / 404.8 | 27.2 / 30.3 | 150.2 / 138.0 | 307.7 / 258.9 | 179.2 |
| final | (none) | 415.1 / 414.7 / 402.9 | 23.9 / 26.7 | 175.1 / 159.4 | 288.5 / 273.1 | 209.1 |
| i200 | lr=3.810u iref=53.00u | 402.4 / 394.2 / 391.4 | 21.5 / 24.1 | 195.4 / 176.2 | 275.0 / 284.1 | 233.5 |
| i250 | lr=2.995u iref=66.25u | 386.7 / 357.1 / 378.8 | 18.0 / 20.2 | 239.2 / 210.1 | 249.3 / 306.6 | 286.1 |
| wp155 | wp=1.55u ngp=1 | 361.2 / 307.8 / 358.6 | 19.0 / 21.6 | 166.1 / 142.1 | 199.2 / 273.0 | 198.7 |
| wp240 | wp=2.4u | 401.4 / 385.8 / 391.9 | 21.0 / 23.6 | 171.7 / 153.3 | 250.6 / 273.0 | 205.2 |
| lt180 | lt=180n | 406.4 / 405.1 / 397.7 | 24.2 / 26.9 | 171.5 / 156.0 | 292.2 / 244.0 | 204.8 |
| lt360 | lt=360n | 419.4 / 421.3 / 403.4 | 23.7 / 26.6 | 176.9 / 161.7 | 286.0 / 305.6 | 211.4 |
| lt500 | lt=500n | 421.0 / 420.2 / 401.8 | 23.5 / 26.7 | 177.8 / 161.4 | 286.3 / 345.9 | 212.6 |

## Headroom hand check at slow (the architecture, section 3, Levels)

Values from the slow column above: VDD 1080 mV, swing 414.7 mV, pair Vgs 787.9 mV, Vth 491.9 mV,
Vdsat 276.7 mV, tail Vdsat 273.1 mV.

The buffer itself:
- input high at VDD: 1080 mV (in the chain 1076.5 mV, the off device's 1.4 uA in 2.632 kohm);
- on-device source at VDD - Vgs = 1080 - 787.9 = 292.1 mV (operating point 288.5 mV);
- tail Vds = 292.1 mV (operating point 288.5 mV) >= tail Vdsat 273.1 mV: saturated, 15 mV margin;
- output low = VDD - swing = 1080 - 414.7 = 665.3 mV (measured 661.8 mV); on-device Vds = 665.3 -
  292.1 = 373.2 mV (operating point 375.6 mV) >= pair Vdsat 276.7 mV: saturated, about 97 mV
  margin; the same from the gate side, Vgd = swing = 414.7 mV < Vth 491.9 mV.

The buffer passes.

Stacked cells that follow (cml_and2 and the rest), with their pair devices taken as this pair at the
same current (the stacked cells are not drawn yet), need VDD(slow) >= swing + Vds(upper) +
Vds(lower) + Vdsat(tail), each Vds at least its Vdsat:

    414.7 + 276.7 + 276.7 + 273.1 = 1241.2 mV > 1080 mV

This fails by 161 mV: at this current density, with devices no wider than the layout limits allow,
three saturated devices leave 1080 - 826.5 = 253.5 mV for the swing, under 300 mV. The stacked cells
need their own answer (for example a lower current density in their devices, or a level shift, which
section 3 rules out today), and their own study of the swing they keep at slow. Not decided here.

## Layout

Drawn by `cmlgen cell cells/cml_buf` from `cml_buf.sym.toml`: 14.88 x 4.20 um (31 sites),
62.496 um2 (signoff's lvs figure cml_buf.area_um2, `signoff run signoff/cml.toml`, 2026-12-19).
One shared-diffusion run holds all eight fingers (tail fingers outermost, the pair in the middle
with its common source over two columns); the two rppd loads lie end to end on one line in the
NWell above, because two lines of rppd do not fit between the gate contacts and the top edge once
SalBlock, pSD and EXTBlock keep their spacings inside the cell. The loads set the width: the cell
is about 8.5 times the area of the kit's sg13g2_buf_1 (1.92 x 3.78 um). The input pair A/A_N fans
out from pins on columns 15 and 16; the output pair crosses in one twist, each leg changing layer
once on a diagonal pair of Via1s, both legs 3.54 um long with one via (cmlgen's pair report).

That run passed drc (the kit's KLayout deck, the cell between taps), lvs (Magic and netgen: 5
devices and 9 ports match after parallel fingers merge), pex (11.9 fF of wiring, figure cml_buf.wiring_fF),
lef, abutment and original for this cell. In
the extracted netlist the loads' body terminal is the cell's own NWell, which cml_tap ties to VDD in
a row; a bench on the lone cell must tie that node itself.

## Not done

- No extraction: schematic only, with an assumed 3 fF of wiring on each output leg; no other layout
  parasitics, and no swing_det load on the outputs.
- No mismatch and no Monte Carlo; no sf / fs corners; one data pattern (a 1 Gb/s square wave).
- bias_ref not designed: VBN from an ideal current into an ideal diode-connected device; ideal
  supply and ground (no IR drop on VDD, VSS or VBN).
- The study simulates the deck's copy of the circuit; the runner stops if its devices, nodes or
  models differ from `cml_buf.cdl`, and takes the sizes from the CDL.

* det_load: the shared load of one detector group and its comparator (the architecture, section 3).
* Everything runs from VTEST, so that in normal mode (VTEST at 0 V) nothing draws current and FLAG
* is low. Written by hand, apart from the layout; sizes and the study behind them in
* cells/det_load/README.md.
* Load from VTEST to VDET: MP_R0A and MP_R0B in series are R0, PMOS held on by their gates at VSS.
* A resistor keeps VDET within some 100 mV of VTEST at the trip current, which the detectors'
* drains need, and at the group's 1 uA no rppd of that value (some 90 kOhm) fits a cell. MP_D,
* the diode-connected device, clamps VDET under a large fault; MN_C0 is C0, a MOS capacitor from
* VDET to VSS (VTEST is an AC ground too), which averages the detectors' current over a toggling
* data stream.
.SUBCKT det_load FLAG VDD VSS VBN VTEST VDET
*.PININFO FLAG:O VDD:B VSS:B VBN:I VTEST:B VDET:B
MP_R0A R0M VSS VTEST VDD sg13_lv_pmos m=1 w=150n l=500n ng=1
MP_R0B VDET VSS R0M VDD sg13_lv_pmos m=1 w=150n l=500n ng=1
MP_D VDET VDET VTEST VDD sg13_lv_pmos m=1 w=300n l=500n ng=1
MN_C0 VSS VDET VSS VSS sg13_lv_nmos m=1 w=3.1u l=500n ng=2
* The reference: R0's two devices again, each four fingers wide (R0/4), from VTEST to VREF,
* carrying the VBN stacks' current, so that the trip is at a quarter of their current whatever R0
* is at the corner. MN_S switches the B stack off while FLAG is high: the hysteresis.
MP_RRA RRM VSS VTEST VDD sg13_lv_pmos m=1 w=600n l=500n ng=4
MP_RRB VREF VSS RRM VDD sg13_lv_pmos m=1 w=600n l=500n ng=4
MN_A1 VREF VBN A1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_A2 A1 VBN A2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_A3 A2 VBN A3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_A4 A3 VBN VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_S VREF FLAG_N H VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_B1 H VBN B1 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B2 B1 VBN B2 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B3 B2 VBN B3 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B4 B3 VBN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
* The comparator: an NMOS pair with a PMOS mirror load on a VBN-stack tail; a PMOS gain stage on a
* VBN-stack sink, since the pair's output cannot fall below its common source; two inverters.
MN_1A D1 VDET P1 VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_1B P1 VDET S VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_2A O VREF P2 VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_2B P2 VREF S VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_T1 S VBN T1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T2 T1 VBN T2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T3 T2 VBN T3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T4 T3 VBN VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MP_1 D1 D1 VTEST VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MP_2 O D1 VTEST VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MP_G G O VTEST VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MN_G1 G VBN G1 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G2 G1 VBN G2 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G3 G2 VBN G3 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G4 G3 VBN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN_I1 FLAG_N G VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN_I2 FLAG FLAG_N VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
.ENDS

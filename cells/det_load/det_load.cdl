.SUBCKT det_load FLAG VDD VSS VBN VTEST VDET
*.PININFO FLAG:O VDD:B VSS:B VBN:I VTEST:B VDET:B
* load: r0 as two pmos held on, the clamp mp_d, c0 as a mos capacitor
MP_R0A R0M VSS VDD VDD sg13_lv_pmos m=1 w=150n l=500n ng=1
MP_R0B VDET VSS R0M VDD sg13_lv_pmos m=1 w=150n l=500n ng=1
MP_D VDET VDET VDD VDD sg13_lv_pmos m=1 w=300n l=500n ng=1
MN_C0 VSS VDET VSS VSS sg13_lv_nmos m=1 w=3.1u l=500n ng=2
* reference: r0 / 4 over two vbn stacks, b switched off while flag is high
MP_RRA RRM VSS VDD VDD sg13_lv_pmos m=1 w=600n l=500n ng=4
MP_RRB VREF VSS RRM VDD sg13_lv_pmos m=1 w=600n l=500n ng=4
MN_A1 VREF VBN A1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_A2 A1 VBN A2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_A3 A2 VBN A3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
* vtest gates: every stack off in normal mode
MN_A4 A3 VTEST VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_S VREF FLAG_N H VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_B1 H VBN B1 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B2 B1 VBN B2 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B3 B2 VBN B3 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_B4 B3 VBN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
* comparator: nmos pair, pmos mirror, pmos gain stage, two inverters on vtest
MN_1A D1 VDET P1 VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_1B P1 VDET S VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_2A O VREF P2 VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_2B P2 VREF S VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_T1 S VTEST T1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T2 T1 VBN T2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T3 T2 VBN T3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN_T4 T3 VBN VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MP_1 D1 D1 VDD VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MP_2 O D1 VDD VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MP_G G O VDD VDD sg13_lv_pmos m=1 w=3.6u l=500n ng=4
MN_G1 G VTEST G1 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G2 G1 VBN G2 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G3 G2 VBN G3 VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MN_G4 G3 VBN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MP_I1 FLAG_N G VTEST VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN_I1 FLAG_N G VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP_I2 FLAG FLAG_N VTEST VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN_I2 FLAG FLAG_N VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
* flag held low in normal mode, when the inverters have no supply
MN_K FLAG VBN VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
.ENDS

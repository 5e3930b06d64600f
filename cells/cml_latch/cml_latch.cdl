* cml_latch: CML D latch. While CK is high the data pair (D drives Q_N, D_N drives Q) steers the
* tail current and Q follows D; while CK is low the cross-coupled hold pair (Q drives Q_N, Q_N
* drives Q) holds it. The clock pair stands on one sg13_lv_nmos tail whose gate VBN mirrors
* bias_ref, and two rppd loads from VDD set the swing. VTEST and VDET pass through.
* Written by hand, apart from the layout. Sizes: benches/cml_latch_sizing.py, reasons in
* cells/cml_latch/README.md.
.SUBCKT cml_latch D D_N CK CK_N Q Q_N VDD VSS VBN VTEST VDET
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O VDD:B VSS:B VBN:I VTEST:B VDET:B
MN_D Q_N D S1 VSS sg13_lv_nmos m=1 w=1.55u l=130n ng=1
MN_D_N Q D_N S1 VSS sg13_lv_nmos m=1 w=1.55u l=130n ng=1
MN_H Q_N Q S2 VSS sg13_lv_nmos m=1 w=6.2u l=130n ng=4
MN_H_N Q Q_N S2 VSS sg13_lv_nmos m=1 w=6.2u l=130n ng=4
MN_CK S1 CK TAIL VSS sg13_lv_nmos m=1 w=3.1u l=130n ng=2
MN_CK_N S2 CK_N TAIL VSS sg13_lv_nmos m=1 w=3.1u l=130n ng=2
MN_T TAIL VBN VSS VSS sg13_lv_nmos m=1 w=6.2u l=360n ng=4
* loads on NWell, which cml_tap ties to VDD: the rppd body terminal is VDD
XR_Q VDD Q VDD rppd w=0.5u l=4.95u b=0 m=1
XR_Q_N VDD Q_N VDD rppd w=0.5u l=4.95u b=0 m=1
.ENDS

* cml_buf: CML buffer. One sg13_lv_nmos differential pair (A drives Y_N, A_N drives Y), a
* sg13_lv_nmos tail whose gate VBN mirrors bias_ref, and two rppd loads from VDD, so the swing is
* tail current times load resistance. VTEST and VDET pass through and touch no device.
* Written by hand, apart from the layout. Sizes: benches/cml_buf_sizing.py, reasons in
* cells/cml_buf/README.md.
.SUBCKT cml_buf A A_N Y Y_N VDD VSS VBN VTEST VDET
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B VBN:I VTEST:B VDET:B
MN_A Y_N A TAIL VSS sg13_lv_nmos m=1 w=3.1u l=130n ng=2
MN_A_N Y A_N TAIL VSS sg13_lv_nmos m=1 w=3.1u l=130n ng=2
MN_T TAIL VBN VSS VSS sg13_lv_nmos m=1 w=6.2u l=260n ng=4
* Loads on NWell, which cml_tap ties to VDD: the rppd body terminal is VDD.
XR_Y VDD Y VDD rppd w=0.5u l=4.395u b=0 m=1
XR_Y_N VDD Y_N VDD rppd w=0.5u l=4.395u b=0 m=1
.ENDS

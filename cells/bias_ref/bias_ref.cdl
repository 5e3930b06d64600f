* bias_ref: the macro's tail bias (the architecture, section 3, Bias). The outside current into
* IREF flows through MN_D, two fingers of cml_buf's tail finger (w 1.55 um, l 0.26 um) wired as a
* diode, so every four-finger tail on VBN mirrors it 2:1. XR_F carries no DC current: with the
* gate capacitance of the tails on the VBN rail it filters what the IREF line picks up, and it
* keeps IREF and VBN two nets, so that the pin is not the rail. Written by hand, apart from the
* layout; sizes in cells/bias_ref/README.md.
.SUBCKT bias_ref IREF VDD VSS VBN VTEST VDET
*.PININFO IREF:I VDD:B VSS:B VBN:O VTEST:B VDET:B
MN_D IREF IREF VSS VSS sg13_lv_nmos m=1 w=3.1u l=260n ng=2
XR_F IREF VBN VDD rppd w=0.5u l=4.395u b=0 m=1
.ENDS

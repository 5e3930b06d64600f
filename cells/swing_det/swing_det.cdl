* swing_det: the swing detector on one gate's output pair (the architecture, section 3). Two
* sg13_lv_nmos pull-downs, gates on VTEST, sources on the watched legs P and N, drains on VDET.
* In test mode a leg that drops below its normal low level turns its device on harder, and the
* current it draws through VDET is what det_load compares. W L = 0.5 um2 each, for matching
* (design review DR8). Written by hand, apart from the layout; sizes in cells/swing_det/README.md.
.SUBCKT swing_det P N VDD VSS VBN VTEST VDET
*.PININFO P:I N:I VDD:B VSS:B VBN:I VTEST:B VDET:B
MN_P VDET VTEST P VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN_N VDET VTEST N VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
.ENDS

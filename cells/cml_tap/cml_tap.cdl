* cml_tap: the row's well ties; no device. Written by hand, apart from the layout.
.SUBCKT cml_tap VDD VSS VBN VTEST VDET
.ENDS

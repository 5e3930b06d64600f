* cml_end: the row end with its straps; no device. Written by hand, apart from the layout.
.SUBCKT cml_end VDD VSS VBN VTEST VDET
.ENDS

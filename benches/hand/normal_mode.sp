hand check of normal mode: VTEST at 0 V, the detectors, the load and the comparator draw nothing
.include corner.inc
.include cells.spice
.param iref=94u
.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row
VTEST vtest 0 0
VAN a_n 0 {vdd - 0.42}
X1 vdd a_n y1 y1n vdd 0 vbn vtest vdet cml_buf_row
X2 vdd a_n y2 y2n vdd 0 vbn vtest vdet cml_buf_row
X3 vdd a_n y3 y3n vdd 0 vbn vtest vdet cml_buf_row
X4 vdd a_n y4 y4n vdd 0 vbn vtest vdet cml_buf_row
XD1 y1 y1n vdd 0 vbn vtest vdet swing_det_row
XD2 y2 y2n vdd 0 vbn vtest vdet swing_det_row
XD3 y3 y3n vdd 0 vbn vtest vdet swing_det_row
XD4 y4 y4n vdd 0 vbn vtest vdet swing_det_row
* det_load on a supply of its own, to read what it draws
VDDL vddl 0 {vdd}
XLOAD flag vddl 0 vbn vtest vdet det_load
.control
set num_threads=1
* a failed analysis or measure stops the run
set strict_errorhandling
op
let i_vtest = -i(VTEST)
let i_load = -i(VDDL)
let v_flag = v(flag)
let v_vdet = v(vdet)
print i_vtest i_load v_flag v_vdet
.endc
.end

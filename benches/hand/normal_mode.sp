hand check of normal mode: VTEST at 0 V, the detectors, the load and the comparator draw nothing
* Run by benches/hand/check.py at each corner, after corner.inc and cells.spice as slow_group.sp.
* 16 gates at their normal state with their swing_det on one det_load, as the detector bench
* holds them, but VTEST tied to 0 V (the architecture, section 3, Modes): what VTEST and VDET
* carry, and FLAG's level, are printed.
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
XLOAD flag vdd 0 vbn vtest vdet det_load
.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling
op
let i_vtest = -i(VTEST)
let v_flag = v(flag)
let v_vdet = v(vdet)
print i_vtest v_flag v_vdet
.endc
.end

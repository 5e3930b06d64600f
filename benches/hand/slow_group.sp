hand check at slow: one detector's current I0, its slope S, and det_load's trip current T
* Run by benches/hand/check.py in its own folder, after the corner's .lib lines, .temp and vdd
* (corner.inc) and the cells signoff simulated (cells.spice). A second simulation of the figures
* the detector and sharing benches rest on, with the same bias and replica (replica.inc).
.include corner.inc
.include cells.spice
.param iref=94u itref=20n
.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row
.include replica.inc
* the VDET rail passes through the bias and replica cells; here it carries no group: held at VTEST
VRAIL vdet vtest 0

* one gate at its normal state (A high: Y_N low) and its swing_det, its drains held at VSET (at
* det_load's trip, the level VDET has when the group's current reaches it) through an ammeter. Both
* devices count: the N device on the low leg draws, the P device on the high leg, whose drain is
* then its source, gives a little back.
VAN a_n 0 {vdd - 0.42}
XG vdd a_n gy gyn vdd 0 vbn vtest vdet cml_buf_row
XGD gy gyn vdd 0 vbn vtest gdet swing_det_row
VSET vset 0 0
VAM vset gdet 0

* a lone detector device whose source is forced, for its current and slope in saturation, as the
* faulty gate's detector works: a swing_det's N device, its P device tied off on VDD, its drain
* at VTEST
VLEG leg 0 0.5
XSD vdd leg vdd 0 vbn vtest sdet swing_det_row
VAS vtest sdet 0

* det_load drawing a swept current from VDET: the trip current as VDET's sink rises
XLOAD flag vdd 0 vbn vtest ldet det_load
ISINK ldet 0 0
.nodeset v(flag)=0

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling
* set variables carry values across analyses: each analysis starts a new plot
* the trip: the sink stepped by 1 nA from none to 4 uA, each point from the one before
dc ISINK 0 4u 1n
let x = v(vtest)[0] / 2
set thr = "$&x"
meas dc t_rise when v(flag)=$thr rise=1
meas dc v_trip find v(ldet) when v(flag)=$thr rise=1
set vtrip = "$&v_trip"
alter VSET dc = $vtrip
op
let x = v(gyn)
set vlow = "$&x"
let i_gate = i(VAM)
print i_gate
alter VLEG dc = $vlow
op
let i_sat = i(VAS)
print i_sat
set isat = "$&i_sat"
* the slope over the 150 mV the detector rows are about, from the normal low level down: the
* faulty detector's current rises tenfold and more, out of weak inversion, so the slope at the
* normal low alone would understate the drop it needs
let x = $vlow - 0.15
alter VLEG dc = $&x
op
let s_mv_dec = 150 / log10(i(VAS) / $isat)
print s_mv_dec
.endc
.end

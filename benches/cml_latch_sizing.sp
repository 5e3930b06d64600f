cml_latch sizing: one cml_latch clocked at 1 GHz into one cml_buf

* sizes, rewritten by the runner from the cdl
.param wd = 1.55u
.param ld = 0.13u
.param ngd = 1
.param wh = 6.2u
.param lh = 0.13u
.param ngh = 4
.param wc = 3.1u
.param lc = 0.13u
.param ngc = 2
.param wt = 6.2u
.param lt = 0.36u
.param ngt = 4
.param lr = 4.95u

* bias and stimulus
.param iref = 47u
.param swing = 0.41
.param cw = 3f
.param tedge = 20p
.param per = 1n

.include corner.inc

.subckt cml_latch D D_N CK CK_N Q Q_N VDD VSS VBN VTEST VDET
XMN_D Q_N D S1 VSS sg13_lv_nmos w={wd} l={ld} ng={ngd} m=1
XMN_D_N Q D_N S1 VSS sg13_lv_nmos w={wd} l={ld} ng={ngd} m=1
XMN_H Q_N Q S2 VSS sg13_lv_nmos w={wh} l={lh} ng={ngh} m=1
XMN_H_N Q Q_N S2 VSS sg13_lv_nmos w={wh} l={lh} ng={ngh} m=1
XMN_CK S1 CK TAIL VSS sg13_lv_nmos w={wc} l={lc} ng={ngc} m=1
XMN_CK_N S2 CK_N TAIL VSS sg13_lv_nmos w={wc} l={lc} ng={ngc} m=1
XMN_T TAIL VBN VSS VSS sg13_lv_nmos w={wt} l={lt} ng={ngt} m=1
XR_Q VDD Q VDD rppd w=0.5u l={lr} b=0 m=1
XR_Q_N VDD Q_N VDD rppd w=0.5u l={lr} b=0 m=1
.ends

.subckt cml_buf A A_N Y Y_N VDD VSS VBN VTEST VDET
XMN_A Y_N A TAIL VSS sg13_lv_nmos w=3.1u l=130n ng=2 m=1
XMN_A_N Y A_N TAIL VSS sg13_lv_nmos w=3.1u l=130n ng=2 m=1
XMN_T TAIL VBN VSS VSS sg13_lv_nmos w=6.2u l=260n ng=4 m=1
XR_Y VDD Y VDD rppd w=0.5u l=4.395u b=0 m=1
XR_Y_N VDD Y_N VDD rppd w=0.5u l=4.395u b=0 m=1
.ends

* supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VSSL vssl 0 0
VTEST vtest 0 0
VDET vdet 0 0
IREF vdd vbn {iref}
XREF vbn vbn 0 0 sg13_lv_nmos w=1.55u l=0.26u ng=1 m=1

* clock, high while transparent
VCK ck 0 PULSE({vdd} {vdd-swing} {per/2} {tedge} {tedge} {per/2-tedge} {per})
VCK_N ck_n 0 PULSE({vdd-swing} {vdd} {per/2} {tedge} {tedge} {per/2-tedge} {per})

* data, changing in the middle of hold
VD d 0 PULSE({vdd} {vdd-swing} {3*per/4} {tedge} {tedge} {per-tedge} {2*per})
VD_N d_n 0 PULSE({vdd-swing} {vdd} {3*per/4} {tedge} {tedge} {per-tedge} {2*per})

* latch under study, on its own supply
XL d d_n ck ck_n q q_n vddl vssl vbn vtest vdet cml_latch
XLOAD q q_n y y_n vdd 0 vbn vtest vdet cml_buf
CQ q 0 {cw}
CQ_N q_n 0 {cw}

* a second latch held transparent, since the first sees d change only while it holds
VCKT ckt 0 {vdd}
VCKT_N ckt_n 0 {vdd-swing}
XT d d_n ckt ckt_n qt qt_n vdd 0 vbn vtest vdet cml_latch
XTLOAD qt qt_n yt yt_n vdd 0 vbn vtest vdet cml_buf
CQT qt 0 {cw}
CQT_N qt_n 0 {cw}

.control
set num_threads=1

* operating point, transparent with d high
op
let itail = @n.xl.xmn_t.nsg13_lv_nmos[ids]
let vgs_data = @n.xl.xmn_d.nsg13_lv_nmos[vgs]
let vds_data = @n.xl.xmn_d.nsg13_lv_nmos[vds]
let vdsat_data = @n.xl.xmn_d.nsg13_lv_nmos[vdss]
let vds_clock = @n.xl.xmn_ck.nsg13_lv_nmos[vds]
let vdsat_clock = @n.xl.xmn_ck.nsg13_lv_nmos[vdss]
let vds_tail = @n.xl.xmn_t.nsg13_lv_nmos[vds]
let vdsat_tail = @n.xl.xmn_t.nsg13_lv_nmos[vdss]
let steering = @n.xl.xmn_d.nsg13_lv_nmos[ids] / itail
let ioff_data = @n.xl.xmn_d_n.nsg13_lv_nmos[ids]
let ioff_clock = @n.xl.xmn_ck_n.nsg13_lv_nmos[ids]
* the off clock device's current reaches q_n through the hold device gated by q
let rload = (v(vddl) - v(q_n)) / (@n.xl.xmn_d.nsg13_lv_nmos[ids] + @n.xl.xmn_h.nsg13_lv_nmos[ids])
print itail vgs_data vds_data vdsat_data vds_clock vdsat_clock vds_tail vdsat_tail
print steering ioff_data ioff_clock rload

* levels in the third and fourth periods
* the latch opens at 2 ns on d high and at 3 ns on d low, and d changes at 2.75 ns and 3.75 ns
save all @n.xl.xmn_ck.nsg13_lv_nmos[ids] @n.xl.xmn_ck_n.nsg13_lv_nmos[ids]
tran 1p 4n 0 1p
meas tran q_track_hi avg v(q) from=2.3n to=2.5n
meas tran q_n_track_lo avg v(q_n) from=2.3n to=2.5n
meas tran q_track_lo avg v(q) from=3.3n to=3.5n
meas tran q_n_track_hi avg v(q_n) from=3.3n to=3.5n
meas tran q_hold_hi avg v(q) from=2.6n to=2.75n
meas tran q_n_hold_lo avg v(q_n) from=2.6n to=2.75n
meas tran q_hold_lo avg v(q) from=3.6n to=3.75n
meas tran q_n_hold_hi avg v(q_n) from=3.6n to=3.75n
meas tran q_changed_hi avg v(q) from=2.9n to=3n
meas tran q_n_changed_lo avg v(q_n) from=2.9n to=3n
meas tran q_changed_lo avg v(q) from=3.9n to=4n
meas tran q_n_changed_hi avg v(q_n) from=3.9n to=4n
let swing_track_q = q_track_hi - q_track_lo
let swing_track_q_n = q_n_track_hi - q_n_track_lo
let swing_hold_q = q_hold_hi - q_hold_lo
let swing_hold_q_n = q_n_hold_hi - q_n_hold_lo
let swing_changed_q = q_changed_hi - q_changed_lo
let swing_changed_q_n = q_n_changed_hi - q_n_changed_lo

* in hold with d against the state: the share of the tail that the off clock device leaves in
* the data pair, and the nodes that set it
meas tran ick_changed avg @n.xl.xmn_ck.nsg13_lv_nmos[ids] from=2.9n to=3n
meas tran ick_n_changed avg @n.xl.xmn_ck_n.nsg13_lv_nmos[ids] from=2.9n to=3n
let leak_changed = ick_changed / (ick_changed + ick_n_changed)
meas tran v_s2_changed avg v(xl.s2) from=2.9n to=3n
meas tran v_tail_changed avg v(xl.tail) from=2.9n to=3n

* delays, crossing to crossing
let ck_diff = v(ck) - v(ck_n)
let d_diff = v(d) - v(d_n)
let q_diff = v(q) - v(q_n)
let qt_diff = v(qt) - v(qt_n)
meas tran tckq_rise trig ck_diff val=0 td=1.9n rise=1 targ q_diff val=0 td=1.9n rise=1
meas tran tckq_fall trig ck_diff val=0 td=2.9n rise=1 targ q_diff val=0 td=2.9n fall=1
meas tran tdq_fall trig d_diff val=0 td=2.5n fall=1 targ qt_diff val=0 td=2.5n fall=1
meas tran tdq_rise trig d_diff val=0 td=3.5n rise=1 targ qt_diff val=0 td=3.5n rise=1

* supply current of the latch
meas tran isupply avg i(vddl) from=2n to=4n
meas tran isupply_max max i(vddl) from=2n to=4n
meas tran isupply_min min i(vddl) from=2n to=4n
let isupply = -isupply
let isupply_pp = isupply_max - isupply_min
print q_track_hi q_track_lo q_n_track_hi q_n_track_lo
print swing_track_q swing_track_q_n swing_hold_q swing_hold_q_n swing_changed_q swing_changed_q_n
print leak_changed v_s2_changed v_tail_changed
print tckq_rise tckq_fall tdq_rise tdq_fall isupply isupply_pp
.endc
.end

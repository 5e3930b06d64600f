cml_buf sizing: a chain of four cml_buf, third stage measured
* Run by benches/cml_buf_sizing.py, which copies this deck into build/sizing/CORNER/ beside the
* kit's .spiceinit, writes corner.inc there (.lib lines, .temp, vdd) and rewrites the size .param
* lines below from cells/cml_buf/cml_buf.cdl. Prints its figures as "name = number".

* Sizes: overwritten by the runner from the CDL (pair w, l, ng per side; tail w, l, ng; rppd l).
.param wp = 3.1u
.param lp = 0.13u
.param ngp = 2
.param wt = 6.2u
.param lt = 0.26u
.param ngt = 4
.param lr = 4.395u
* Bias and bench: reference current into one tail finger wired as a diode (mirror ngt:1), the
* source's swing, wiring capacitance assumed on each output leg, source edge, period.
.param iref = 47u
.param swing = 0.41
.param cw = 3f
.param tedge = 20p
.param per = 1n

.include corner.inc

* The circuit of cells/cml_buf/cml_buf.cdl, as the kit's models are called in ngspice.
.subckt cml_buf A A_N Y Y_N VDD VSS VBN VTEST VDET
XMN_A Y_N A TAIL VSS sg13_lv_nmos w={wp} l={lp} ng={ngp} m=1
XMN_A_N Y A_N TAIL VSS sg13_lv_nmos w={wp} l={lp} ng={ngp} m=1
XMN_T TAIL VBN VSS VSS sg13_lv_nmos w={wt} l={lt} ng={ngt} m=1
XR_Y VDD Y VDD rppd w=0.5u l={lr} b=0 m=1
XR_Y_N VDD Y_N VDD rppd w=0.5u l={lr} b=0 m=1
.ends

VDD vdd 0 {vdd}
* Stage 3 has its own supply and ground sources, so its currents are read alone.
VDD3 vdd3 0 {vdd}
VSS3 vss3 0 0
VTEST vtest 0 0
VDET vdet 0 0
IREF vdd vbn {iref}
XREF vbn vbn 0 0 sg13_lv_nmos w={wt/ngt} l={lt} ng=1 m=1

* Ideal differential source at CML levels: high = VDD, low = VDD - swing.
VA a 0 PULSE({vdd} {vdd-swing} {per/2} {tedge} {tedge} {per/2-tedge} {per})
VAN a_n 0 PULSE({vdd-swing} {vdd} {per/2} {tedge} {tedge} {per/2-tedge} {per})

X1 a a_n y1 y1n vdd 0 vbn vtest vdet cml_buf
X2 y1 y1n y2 y2n vdd 0 vbn vtest vdet cml_buf
X3 y2 y2n y3 y3n vdd3 vss3 vbn vtest vdet cml_buf
X4 y3 y3n y4 y4n vdd 0 vbn vtest vdet cml_buf
C1 y1 0 {cw}
C1N y1n 0 {cw}
C2 y2 0 {cw}
C2N y2n 0 {cw}
C3 y3 0 {cw}
C3N y3n 0 {cw}
C4 y4 0 {cw}
C4N y4n 0 {cw}

.control
set num_threads=1
* Operating point with A high: in stage 3 XMN_A is on and XMN_A_N is off.
op
let itail = @n.x3.xmn_t.nsg13_lv_nmos[ids]
let vgs_pair = @n.x3.xmn_a.nsg13_lv_nmos[vgs]
let vth_pair = @n.x3.xmn_a.nsg13_lv_nmos[vth]
let vds_pair = @n.x3.xmn_a.nsg13_lv_nmos[vds]
let vdsat_pair = @n.x3.xmn_a.nsg13_lv_nmos[vdss]
let vgs_tail = @n.x3.xmn_t.nsg13_lv_nmos[vgs]
let vds_tail = @n.x3.xmn_t.nsg13_lv_nmos[vds]
let vdsat_tail = @n.x3.xmn_t.nsg13_lv_nmos[vdss]
let ioff_pair = @n.x3.xmn_a_n.nsg13_lv_nmos[ids]
* The on leg's load carries the on device's current: its resistance at this corner.
let rload = (v(vdd3) - v(y3n)) / @n.x3.xmn_a.nsg13_lv_nmos[ids]
print itail vgs_pair vth_pair vds_pair vdsat_pair vgs_tail vds_tail vdsat_tail ioff_pair rload
tran 1p 4n
* Last full period, 3 ns to 4 ns: the source falls at 3.5 ns, so stage 3 is high before, low after.
meas tran y3_hi avg v(y3) from=3.3n to=3.5n
meas tran y3n_lo avg v(y3n) from=3.3n to=3.5n
meas tran y3_lo avg v(y3) from=3.8n to=4n
meas tran y3n_hi avg v(y3n) from=3.8n to=4n
let swing_y = y3_hi - y3_lo
let swing_yn = y3n_hi - y3n_lo
let d2 = v(y2) - v(y2n)
let d3 = v(y3) - v(y3n)
meas tran tpd_rise trig d2 val=0 rise=3 targ d3 val=0 rise=3
meas tran tpd_fall trig d2 val=0 fall=3 targ d3 val=0 fall=3
meas tran isupply avg i(vdd3) from=3n to=4n
meas tran isupply_max max i(vdd3) from=3n to=4n
meas tran isupply_min min i(vdd3) from=3n to=4n
let isupply = -isupply
let isupply_pp = isupply_max - isupply_min
print y3_hi y3_lo y3n_hi y3n_lo swing_y swing_yn tpd_rise tpd_fall isupply isupply_pp
.endc
.end

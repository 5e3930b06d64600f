detector: 16 cml_buf with a swing_det each on one det_load; a growing tail leak and false flags
* The detector rows of the specification (signoff/cml.limits.toml: detector_excursion,
* detector_false_flags), on the extracted cells at each corner and mismatch sample.
* VTEST follows the replica rule (the design review of issue 6, case 1): detector devices wired as
* diodes, their sources on the low legs of replica cml_buf and their drains forced to ITREF each,
* give the level; EVT copies it onto the VTEST rail, standing for the tester's force-and-sense.
* No level is chosen per corner: the tester sets ITREF only.
* Prints excursion_mv (the larger of the two legs' smallest flagged drops) and false_flags. A run
* whose FLAG is set with no leak prints no excursion_mv, so the row fails rather than reads a
* zero; where FLAG never sets within the sweep, the drop at its top is printed as a lower bound,
* and only when that top drops the leg by 300 mV or more (else nothing); ngspice stops the run on
* a point that does not converge.
* The smallest flagged drop is found by a slow transient ramp of the leak, each leg alone, not by
* a bisection of DC operating points: those had to cross the comparator's fold, where FLAG jumps,
* and ngspice found no solution there in three of 30 samples at typ (8, 20, 21) in the run of
* 2026-12-20, 500 Newton iterations a point notwithstanding. In sample 19 of that run, where both
* ran, the ramp read a drop of 109.0 mV against the bisection's 108.9 mV.

.param iref=94u itref=20n
* 0: the static inputs of the leak sweep; 1: the PRBS-7 stream, last
.param data=0 pol=1

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
* the IREF line's own capacitance, a pad and its wire: without it the diode node is all but bare,
* and where FLAG flips ngspice's time step collapsed at it ("trouble with node iref")
CIREF iref 0 1p
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row

.include replica.inc

* stage 1's inputs: static levels (pol 1: A high) or the stream
.include prbs7_32.inc
BA a 0 V = {data} * v(data) + (1 - {data}) * ({vdd} - 0.42 * (1 - {pol}))
BAN a_n 0 V = {data} * v(data_n) + (1 - {data}) * ({vdd} - 0.42 * {pol})

X1 a a_n y1 y1n vdd 0 vbn vtest vdet cml_buf_row
X2 y1 y1n y2 y2n vdd 0 vbn vtest vdet cml_buf_row
X3 y2 y2n y3 y3n vdd 0 vbn vtest vdet cml_buf_row
X4 y3 y3n y4 y4n vdd 0 vbn vtest vdet cml_buf_row
X5 y4 y4n y5 y5n vdd 0 vbn vtest vdet cml_buf_row
X6 y5 y5n y6 y6n vdd 0 vbn vtest vdet cml_buf_row
X7 y6 y6n y7 y7n vdd 0 vbn vtest vdet cml_buf_row
X8 y7 y7n y8 y8n vdd 0 vbn vtest vdet cml_buf_row
X9 y8 y8n y9 y9n vdd 0 vbn vtest vdet cml_buf_row
X10 y9 y9n y10 y10n vdd 0 vbn vtest vdet cml_buf_row
X11 y10 y10n y11 y11n vdd 0 vbn vtest vdet cml_buf_row
X12 y11 y11n y12 y12n vdd 0 vbn vtest vdet cml_buf_row
X13 y12 y12n y13 y13n vdd 0 vbn vtest vdet cml_buf_row
X14 y13 y13n y14 y14n vdd 0 vbn vtest vdet cml_buf_row
X15 y14 y14n y15 y15n vdd 0 vbn vtest vdet cml_buf_row
X16 y15 y15n y16 y16n vdd 0 vbn vtest vdet cml_buf_row
XD1 y1 y1n vdd 0 vbn vtest vdet swing_det_row
XD2 y2 y2n vdd 0 vbn vtest vdet swing_det_row
XD3 y3 y3n vdd 0 vbn vtest vdet swing_det_row
XD4 y4 y4n vdd 0 vbn vtest vdet swing_det_row
XD5 y5 y5n vdd 0 vbn vtest vdet swing_det_row
XD6 y6 y6n vdd 0 vbn vtest vdet swing_det_row
XD7 y7 y7n vdd 0 vbn vtest vdet swing_det_row
XD8 y8 y8n vdd 0 vbn vtest vdet swing_det_row
XD9 y9 y9n vdd 0 vbn vtest vdet swing_det_row
XD10 y10 y10n vdd 0 vbn vtest vdet swing_det_row
XD11 y11 y11n vdd 0 vbn vtest vdet swing_det_row
XD12 y12 y12n vdd 0 vbn vtest vdet swing_det_row
XD13 y13 y13n vdd 0 vbn vtest vdet swing_det_row
XD14 y14 y14n vdd 0 vbn vtest vdet swing_det_row
XD15 y15 y15n vdd 0 vbn vtest vdet swing_det_row
XD16 y16 y16n vdd 0 vbn vtest vdet swing_det_row
XLOAD flag vdd 0 vbn vtest vdet det_load

* the drain-source leak of stage 8's tail device, a conductance (S per V) set by VG and VTOP: VG
* grows it from none to the campaign's 1 kOhm pipe (1 mS) in 20 us, 50 uS a microsecond, slowly
* against the comparator's response, so that FLAG sets where the growing leak first sets it; VTOP
* holds it at that top for one operating point first, where FLAG must be set if it ever will
VG vg 0 PWL(0 0 20u 1m)
VTOP vtop 0 0
BLEAK x8.x1.tail 0 I = v(x8.x1.tail) * (v(vg) + v(vtop)) * (1 - {data})

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling

* set variables, not vectors: every analysis starts a new plot, and a vector lives in its plot.
set worst = 0
set bound = 0
* pol 1: stage 8's Y_N is its low leg; pol 0: Y
foreach p 1 0
  if $p = 1
    set leg = y8n
  else
    set leg = y8
  end
  alterparam data = 0
  alterparam pol = $p
  reset
  op
  let x = v(vtest) / 2
  set thr = "$&x"
  if v(flag) > $thr
    echo "detector: FLAG is set with no leak (pol $p): no excursion is printed"
    quit 1
  end
  let x = v($leg)
  set vlow = "$&x"
  * the top of the sweep first: far past the trip, its operating point is flagged if the leak
  * ever sets FLAG
  alter VTOP dc = 1m
  op
  alter VTOP dc = 0
  let x = $vlow - v($leg)
  set dtop = "$&x"
  if v(flag) < $thr
    * FLAG never sets within the sweep: the drop at its top is a lower bound of the excursion, and
    * stands as the figure only when the top has pulled the leg down by 300 mV or more, the
    * smallest swing the specification allows; a top short of that has decided nothing, and no
    * figure is printed
    if $dtop < 0.3
      echo "detector: FLAG never sets within the sweep (pol $p, leak to 1 mS), whose top drops the leg by $dtop V only, under 300 mV: no excursion is printed"
      quit 1
    end
    echo "detector: FLAG never sets within the sweep (pol $p, leak to 1 mS): excursion_mv is the drop at its top, $dtop V, a lower bound"
    set bound = 1
    if $dtop > $worst
      set worst = $dtop
    end
  else
  * the ramp, from the operating point with no leak; the run halts where FLAG sets
  delete all
  stop when v(flag) > $thr
  * steps of 2 ns at most: after long steps on the slow ramp, the comparator's flip left ngspice
  * with a time step too small in 5 to 9 of 30 samples at typ (runs of 2026-12-20); with these
  * steps and CIREF all 30 ran through
  tran 10n 20u 0 2n
  let on = v(flag) gt $thr
  let n = length(on)
  if on[n - 1] = 0
    if time[n - 1] < 19.999u
      echo "detector: the ramp stopped short, FLAG not set (pol $p): ngspice could not go on; no excursion is printed"
      quit 1
    end
    echo "detector: FLAG never sets within the sweep (pol $p, leak to 1 mS): no excursion is printed"
    quit 1
  end
  * the first point at which FLAG is set: the run halts there, so it is the last; a set point
  * before it would be FLAG setting and clearing again
  let k = n - mean(on) * n
  if k < n - 1
    echo "detector: FLAG set before the run halted (pol $p): no excursion is printed"
    quit 1
  end
  let g = v(vg)[k]
  let drop = $vlow - v($leg)[k]
  let vt = v(x8.x1.tail)[k]
  let vtv = v(vtest)[k]
  echo "detector: pol $p gleak $&g drop $&drop vtail $&vt vlow $vlow vtest $&vtv"
  if drop > $worst
    set worst = "$&drop"
  end
  end
end
let excursion_mv = $worst * 1000
print excursion_mv

* random data in test mode, no leak: every rise of FLAG is a false flag
delete all
alterparam data = 1
reset
tran 5p 16n
let half = v(vtest) / 2
let over = v(flag) gt half
let n = length(over)
let now = over[1,n-1]
let before = over[0,n-2]
let rises = now gt before
let false_flags = mean(rises) * (n - 1) + over[0]
print false_flags
.endc
.end

detector: 16 cml_buf with a swing_det each on one det_load; tail-leak bisection and false flags
* The detector rows of the specification (signoff/cml.limits.toml: detector_excursion,
* detector_false_flags), on the extracted cells at each corner and mismatch sample.
* VTEST follows the replica rule (the design review of issue 6, case 1): detector devices wired as
* diodes, their sources on the low legs of replica cml_buf and their drains forced to ITREF each,
* give the level; EVT copies it onto the VTEST rail, standing for the tester's force-and-sense.
* No level is chosen per corner: the tester sets ITREF only.
* Prints excursion_mv (the larger of the two legs' smallest flagged drops) and false_flags. A run
* whose FLAG is set with no leak, or never sets within the sweep, prints no excursion_mv, so the
* row fails rather than reads a zero; ngspice stops the run on a point that does not converge.

.param iref=94u itref=20n
* 1: the PRBS-7 stream, first; 0: the static inputs of the leak sweep
.param data=1 pol=1

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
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

* the drain-source leak of stage 8's tail device, a conductance set by VG (S per V)
VG vg 0 0
BLEAK x8.x1.tail 0 I = v(x8.x1.tail) * v(vg)

* A DC sweep that crosses the comparator's fold, where FLAG jumps, needs more Newton iterations at
* that point than ngspice's 50 (sample 8 at typ stopped there in the run of 2026-12-20).
.option itl2=500

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling
* the sweep's top: the campaign's 400 Ohm pipe
set gtop = 2.5e-3
set nsteps = 10
* random data in test mode, no leak: every rise of FLAG is a false flag
tran 5p 16n
let half = v(vtest) / 2
let over = v(flag) gt half
let n = length(over)
let now = over[1,n-1]
let before = over[0,n-2]
let rises = now gt before
let false_flags = mean(rises) * (n - 1) + over[0]
print false_flags

* set variables, not vectors: every analysis starts a new plot, and a vector lives in its plot.
* Each leak is reached by a DC sweep of nsteps steps from none, its last point the leak itself
* (checked), each point starting from the one before: FLAG is read as the comparator would hold it had the leak grown to that value, so the
* bisection finds the rising trip, never a point inside the hysteresis from the flagged side.
set worst = 0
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
  if v(flag) > v(vtest) / 2
    echo "detector: FLAG is set with no leak (pol $p): no excursion is printed"
    quit 1
  end
  let x = v($leg)
  set vlow = "$&x"
  * the bracket: one sweep from no leak to the top in 50 steps of 50 uS; FLAG, once set, must stay
  * set as the leak grows
  let x = $gtop * (1 + 1e-6)
  set stop = "$&x"
  let x = $gtop / 50
  set coarse = "$&x"
  dc VG 0 $stop $coarse
  let n = length(v(flag))
  if abs(v(vg)[n - 1] / $gtop - 1) > 1e-6
    echo "detector: the sweep ended short of $gtop S"
    quit 1
  end
  let on = v(flag) gt (v(vtest) / 2)
  if on[n - 1] = 0
    echo "detector: FLAG never sets within the sweep (pol $p, leak to $gtop S): no excursion is printed"
    quit 1
  end
  let x = mean(on[0,n-2] gt on[1,n-1])
  if x > 0
    echo "detector: FLAG cleared again as the leak grew (pol $p): no excursion is printed"
    quit 1
  end
  * the first flagged point and the one before it
  let k = n - mean(on) * n
  let x = k * $coarse
  set hi = "$&x"
  let x = (k - 1) * $coarse
  set lo = "$&x"
  * 9 halvings of the 50 uS bracket: the leak to within 0.1 uS, some 0.1 mV of drop
  repeat 9
    let x = ($lo + $hi) / 2
    set mid = "$&x"
    let x = $mid * (1 + 1e-6)
    set stop = "$&x"
    let x = $mid / $nsteps
    dc VG 0 $stop $&x
    let n = length(v(flag))
    if abs(v(vg)[n - 1] / $mid - 1) > 1e-6
      echo "detector: the sweep ended short of $mid S"
      quit 1
    end
    let x = v(flag)[n - 1] - v(vtest)[n - 1] / 2
    if x > 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let x = $hi * (1 + 1e-6)
  set stop = "$&x"
  let x = $hi / $nsteps
  dc VG 0 $stop $&x
  let n = length(v(flag))
  let drop = $vlow - v($leg)[n - 1]
  let vt = v(x8.x1.tail)[n - 1]
  let vtv = v(vtest)[n - 1]
  echo "detector: pol $p gleak $hi drop $&drop vtail $&vt vlow $vlow vtest $&vtv"
  if drop > $worst
    set worst = "$&drop"
  end
end
let excursion_mv = $worst * 1000
print excursion_mv
.endc
.end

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

.param iref=88u itref=20n
* 1: the PRBS-7 stream, first; 0: the static inputs of the leak sweep
.param data=1 pol=1

VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref

.include replica.inc

* stage 1's inputs: static levels (pol 1: A high) or the stream
.include prbs7_32.inc
BA a 0 V = {data} * v(data) + (1 - {data}) * ({vdd} - 0.42 * (1 - {pol}))
BAN a_n 0 V = {data} * v(data_n) + (1 - {data}) * ({vdd} - 0.42 * {pol})

X1 a a_n y1 y1n vdd 0 vbn vtest vdet cml_buf
X2 y1 y1n y2 y2n vdd 0 vbn vtest vdet cml_buf
X3 y2 y2n y3 y3n vdd 0 vbn vtest vdet cml_buf
X4 y3 y3n y4 y4n vdd 0 vbn vtest vdet cml_buf
X5 y4 y4n y5 y5n vdd 0 vbn vtest vdet cml_buf
X6 y5 y5n y6 y6n vdd 0 vbn vtest vdet cml_buf
X7 y6 y6n y7 y7n vdd 0 vbn vtest vdet cml_buf
X8 y7 y7n y8 y8n vdd 0 vbn vtest vdet cml_buf
X9 y8 y8n y9 y9n vdd 0 vbn vtest vdet cml_buf
X10 y9 y9n y10 y10n vdd 0 vbn vtest vdet cml_buf
X11 y10 y10n y11 y11n vdd 0 vbn vtest vdet cml_buf
X12 y11 y11n y12 y12n vdd 0 vbn vtest vdet cml_buf
X13 y12 y12n y13 y13n vdd 0 vbn vtest vdet cml_buf
X14 y13 y13n y14 y14n vdd 0 vbn vtest vdet cml_buf
X15 y14 y14n y15 y15n vdd 0 vbn vtest vdet cml_buf
X16 y15 y15n y16 y16n vdd 0 vbn vtest vdet cml_buf
XD1 y1 y1n vdd 0 vbn vtest vdet swing_det
XD2 y2 y2n vdd 0 vbn vtest vdet swing_det
XD3 y3 y3n vdd 0 vbn vtest vdet swing_det
XD4 y4 y4n vdd 0 vbn vtest vdet swing_det
XD5 y5 y5n vdd 0 vbn vtest vdet swing_det
XD6 y6 y6n vdd 0 vbn vtest vdet swing_det
XD7 y7 y7n vdd 0 vbn vtest vdet swing_det
XD8 y8 y8n vdd 0 vbn vtest vdet swing_det
XD9 y9 y9n vdd 0 vbn vtest vdet swing_det
XD10 y10 y10n vdd 0 vbn vtest vdet swing_det
XD11 y11 y11n vdd 0 vbn vtest vdet swing_det
XD12 y12 y12n vdd 0 vbn vtest vdet swing_det
XD13 y13 y13n vdd 0 vbn vtest vdet swing_det
XD14 y14 y14n vdd 0 vbn vtest vdet swing_det
XD15 y15 y15n vdd 0 vbn vtest vdet swing_det
XD16 y16 y16n vdd 0 vbn vtest vdet swing_det
XLOAD flag vdd 0 vbn vtest vdet det_load

* the drain-source leak of stage 8's tail device, a conductance set by VG (S per V)
VG vg 0 0
BLEAK x8.tail 0 I = v(x8.tail) * v(vg)

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling
* the sweep's top: the campaign's 400 Ohm pipe
set gtop = 2.5e-3
* random data in test mode, no leak: every rise of FLAG is a false flag
tran 2p 16n
let half = v(vtest) / 2
let over = v(flag) gt half
let n = length(over)
let now = over[1,n-1]
let before = over[0,n-2]
let rises = now gt before
let false_flags = mean(rises) * (n - 1) + over[0]
print false_flags

* set variables, not vectors: every analysis starts a new plot, and a vector lives in its plot.
* Each leak is reached by a DC sweep of 20 steps from none, each point starting from the one
* before: FLAG is read as the comparator would hold it had the leak grown to that value, so the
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
  set lo = 0
  set hi = $gtop
  let x = $hi / 20
  dc VG 0 $hi $&x
  let n = length(v(flag))
  let x = v(flag)[n - 1] - v(vtest)[n - 1] / 2
  if x < 0
    echo "detector: FLAG never sets within the sweep (pol $p, leak to $gtop S): no excursion is printed"
    quit 1
  end
  * 14 halvings of the top conductance: the leak to within 0.15 uS, some 0.15 mV of drop
  repeat 14
    let x = ($lo + $hi) / 2
    set mid = "$&x"
    let x = $mid / 20
    dc VG 0 $mid $&x
    let n = length(v(flag))
    let x = v(flag)[n - 1] - v(vtest)[n - 1] / 2
    if x > 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let x = $hi / 20
  dc VG 0 $hi $&x
  let n = length(v(flag))
  let drop = $vlow - v($leg)[n - 1]
  let vt = v(x8.tail)[n - 1]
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

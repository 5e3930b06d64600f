detector: 16 cml_buf with a swing_det each on one det_load; a growing tail leak and false flags

.param iref=94u itref=20n
* 0: the static inputs of the leak sweep; 1: the PRBS-7 stream, last
.param data=0 pol=1
* unflagged start: near the trip an operating point has a flagged and an unflagged solution;
* with no guess ngspice found neither at a leak near the trip (the planted fault, typ), and with
* FLAG's alone at the stream's start (1 of 30 samples at ff, 1.32 V, -40 C)
.nodeset v(flag)=0 v(vdet)={vdd} v(xload.g)=0

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
* the IREF line's own capacitance, a pad and its wire: without it the diode node is all but bare,
* and where FLAG flips ngspice's time step collapsed at it ("trouble with node iref")
CIREF iref 0 1p
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row

.include replica.inc

* stage 1's inputs: static levels (pol 1: A high) or the stream
.include prbs7_127.inc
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

* stage 8's tail leak, a conductance (S per V): VG stays at none until each ramp alters it
VG vg 0 PWL(0 0 1 0)
BLEAK x8.x1.tail 0 I = v(x8.x1.tail) * v(vg) * (1 - {data})

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling

* the sweep's top, the campaign's strongest leak (400 Ohm)
set gtop = 2.5m
* ramp rates, S per s: the coarse one 500 uS a microsecond, the fine one 50, slow against the
* comparator's response
set coarse = 500
set rate = 50
set tsettle = 0.1u
* each fine ramp's start held this long after its rise, as long as the coarse ramp's top
set thold = 0.2u
* the most time steps any one transient may take; a run that reaches it stops and says so
set maxsteps = 20000

* set variables, not vectors: every analysis starts a new plot, and a vector lives in its plot.
set worst = 0
set measured = 0
set staticflags = 0
* the leak ramped in a transient, each leg alone: a bisection of operating points crossed the
* comparator's fold, where ngspice found no solution in three of 30 samples at typ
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
  * the stream's sources flat: each corner of a PWL is a breakpoint, which cut the ramps' steps
  alter @vdata[pwl] = [ 0 0 1 0 ]
  alter @vdata_n[pwl] = [ 0 0 1 0 ]
  op
  let x = v(vtest) / 2
  set thr = "$&x"
  * a flag with no leak is a false flag, and this leg has no excursion
  if v(flag) > $thr
    echo "detector: FLAG is set with no leak (pol $p): a false flag, and no excursion for this leg"
    let x = $staticflags + 1
    set staticflags = "$&x"
    continue
  end
  let x = v($leg)
  set vlow = "$&x"

  * coarse ramp
  * the whole sweep, then held at its top for 200 ns: FLAG lags this fast ramp, so the leak at
  * which it sets bounds the trip from above
  let x = $gtop / $coarse
  set ttop = "$&x"
  let x = $ttop + 0.2u
  set tcoarse = "$&x"
  alter @vg[pwl] = [ 0 0 $ttop $gtop $tcoarse $gtop ]
  delete all
  stop when v(flag) > $thr
  stop after $maxsteps
  * steps of 1 ns at most: with 2 ns, the comparator's flip left ngspice with a time step too
  * small in 3 to 5 of 30 samples at ff, 1.32 V, -40 C
  tran 10n $tcoarse 0 1n
  let on = v(flag) gt $thr
  let n = length(on)
  if n >= $maxsteps
    echo "detector: the coarse ramp took $maxsteps time steps, its bound, and stopped (pol $p): no excursion is printed"
    quit 1
  end
  * a run halted at its first point holds one value, which ngspice cannot index
  if n < 2
    echo "detector: FLAG is set at the coarse ramp's start, with no leak (pol $p): no excursion is printed"
    quit 1
  end
  if on[n - 1] = 0
    if time[n - 1] < $tcoarse * 0.99995
      echo "detector: the coarse ramp stopped short, FLAG not set (pol $p): ngspice could not go on; no excursion is printed"
      quit 1
    end
    let x = $vlow - v($leg)[n - 1]
    set dtop = "$&x"
    * a lower bound only where the top has pulled the leg down by the smallest legal swing
    if $dtop < 0.3
      echo "detector: FLAG never sets within the sweep (pol $p, leak to $gtop S), whose top drops the leg by $dtop V only, under 300 mV: no excursion is printed"
      quit 1
    end
    echo "detector: FLAG never sets within the sweep (pol $p, leak to $gtop S): excursion_mv is the drop at its top, $dtop V, a lower bound"
    set measured = 1
    if $dtop > $worst
      set worst = $dtop
    end
  else
    let x = v(vg)[n - 1]
    set gcoarse = "$&x"

    * fine ramp
    * from a fraction of the coarse leak, at the fine rate. The fraction is reached from the
    * no-leak operating point at the coarse rate and held for thold, because an operating point
    * solved at that leak failed to converge at some leaks (ff, 1.32 V, -40 C, bcs). FLAG must
    * stay low until the fine ramp has run for tsettle, else a lower fraction is tried.
    set found = 0
    foreach f 0.8 0.6 0.4
      if $found = 0
        let x = $f * $gcoarse
        set gfrom = "$&x"
        let x = $gfrom / $coarse
        set tup = "$&x"
        let x = $tup + $thold
        set tfrom = "$&x"
        let x = $tfrom + ($gtop - $gfrom) / $rate
        set tend = "$&x"
        alter @vg[pwl] = [ 0 0 $tup $gfrom $tfrom $gfrom $tend $gtop ]
        delete all
        stop when v(flag) > $thr
        stop after $maxsteps
        tran 10n $tend 0 1n
        let on = v(flag) gt $thr
        let n = length(on)
        if n >= $maxsteps
          echo "detector: a fine ramp took $maxsteps time steps, its bound, and stopped (pol $p): no excursion is printed"
          quit 1
        end
        if n < 2
          echo "detector: FLAG is set at the fine ramp's start, with no leak (pol $p): no excursion is printed"
          quit 1
        else
          if on[n - 1] = 0
            if time[n - 1] < $tend * 0.99995
              echo "detector: the fine ramp stopped short, FLAG not set (pol $p): ngspice could not go on; no excursion is printed"
            else
              echo "detector: FLAG never sets on the fine ramp (pol $p) though it set on the coarse one: no excursion is printed"
            end
            quit 1
          end
          * the run halts where FLAG sets, so that is the last point; a set point before it would
          * be FLAG setting and clearing again
          let k = n - mean(on) * n
          if k < n - 1
            echo "detector: FLAG set before the run halted (pol $p): no excursion is printed"
            quit 1
          end
          if time[k] < $tfrom + $tsettle
            echo "detector: FLAG set before the fine ramp settled (pol $p, from $f of the coarse leak)"
          else
            set found = 1
            let g = v(vg)[k]
            let drop = $vlow - v($leg)[k]
            let vt = v(x8.x1.tail)[k]
            let vtv = v(vtest)[k]
            echo "detector: pol $p gleak $&g drop $&drop vtail $&vt vlow $vlow vtest $&vtv"
            set gflag = "$&g"
            set measured = 1
            if drop > $worst
              set worst = "$&drop"
            end
          end
        end
      end
    end
    if $found = 0
      echo "detector: FLAG set before the fine ramp settled from every fraction (pol $p): no excursion is printed"
      quit 1
    end
  end
end
if $measured = 1
  let excursion_mv = $worst * 1000
  print excursion_mv
else
  echo "detector: FLAG is set with no leak on both legs: no excursion is printed"
end

* random data in test mode, no leak: every rise of FLAG is a false flag, and so is each static
* state above that set it. The stream, a whole PRBS-7 period at 2 Gb/s (63.5 ns), outlasts
* det_load's answer 10 mV past its trip (det_load.response_ns, at most 40 ns), so that a group
* that sits past the trip sets FLAG before it ends.
delete all
alterparam data = 1
reset
set tstream = 63.5n
stop after $maxsteps
* steps of at most 50 ps: at 100 ps FLAG's rise under a leak came 33 ns early against 20 ps
tran 5p $tstream 0 50p
let n = length(time)
if n >= $maxsteps
  echo "detector: the stream's run took $maxsteps time steps, its bound, and stopped: no false_flags is printed"
  quit 1
end
if time[n - 1] < $tstream * 0.99995
  echo "detector: the stream's run stopped short: no false_flags is printed"
  quit 1
end
let half = v(vtest) / 2
let over = v(flag) gt half
let now = over[1,n-1]
let before = over[0,n-2]
let rises = now gt before
let false_flags = mean(rises) * (n - 1) + over[0] + $staticflags
let flag_end = over[n - 1]
echo "detector: the stream took $&n time steps; FLAG at its end: $&flag_end"
print false_flags
.endc
.end

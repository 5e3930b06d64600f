det_load: the comparator's trip points, falling and rising, its hysteresis and its answer time

.param iref=94u itref=20n

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row
.include replica.inc

* vdet forced at vdd less vdrop
XLOAD flag vdd 0 vbn vtest vdet det_load
EDET vdet vd vdd 0 1
VDROP 0 vd dc 0 PWL(0 0 1 0)

* unflagged start
.nodeset v(flag)=0

.control
set num_threads=1
* a failed analysis or measure stops the run
set strict_errorhandling
* set variables outlive each analysis's plot
op
let x = v(vtest)
set vtv = "$&x"
let x = v(vdd)
set vdv = "$&x"
let x = v(vtest) / 2
set thr = "$&x"
if v(flag) > $thr
  echo "det_load: FLAG is set with VDET at VDD: no trip points"
  quit 1
end
* 0.5 mV steps down, then up: each point starts from the one before, so the sweep keeps the
* comparator's state; FLAG must change once each way
dc VDROP 0 0.4 0.5m
let on = v(flag) gt $thr
let n = length(on)
let x = mean(on[0,n-2] gt on[1,n-1])
if x > 0
  echo "det_load: FLAG cleared again as VDET fell: no trip points"
  quit 1
end
if on[n-1] = 0
  echo "det_load: FLAG never sets within the sweep (VDET to 400 mV below VDD): no trip points"
  quit 1
end
let x = (n - mean(on) * n) * 0.5m
set dset = "$&x"
dc VDROP 0.4 0 -0.5m
let on = v(flag) gt $thr
let n = length(on)
let x = mean(on[1,n-1] gt on[0,n-2])
if x > 0
  echo "det_load: FLAG set again as VDET rose: no trip points"
  quit 1
end
if on[n-1] = 1
  echo "det_load: FLAG never clears within the sweep (VDET back to VDD): no trip points"
  quit 1
end
let x = 0.4 - mean(on) * n * 0.5m
set dclear = "$&x"
let vfall = $vdv - $dset
let vrise = $vdv - $dclear
echo "det_load: vtest $vtv falling trip $&vfall rising trip $&vrise"
let hysteresis_mv = (vrise - vfall) * 1000
print hysteresis_mv

* answer time: from 10 mV short of the rising trip to 10 mV past the falling one
let x = $dclear - 0.01
set dpre = "$&x"
let x = $dset + 0.010
set dpost = "$&x"
alter @vdrop[pwl] = [ 0 $dpre 10n $dpre 10.1n $dpost 1u $dpost ]
set maxsteps = 20000
delete all
stop when v(flag) > $thr
stop after $maxsteps
tran 20p 500n 0 0.2n
let on = v(flag) gt $thr
let n = length(on)
if n >= $maxsteps
  echo "det_load: the step's run took $maxsteps time steps, its bound, and stopped: no answer time"
  quit 1
end
if on[n-1] = 0
  echo "det_load: FLAG not set 490 ns after VDET stepped 10 mV past the falling trip: no answer time"
  quit 1
end
meas tran tset when v(flag)=$thr rise=1
let response_ns = (tset - 10n) * 1e9
print response_ns
.endc
.end

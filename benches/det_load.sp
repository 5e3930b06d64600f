det_load: the comparator's trip points, falling and rising, and its hysteresis
* The det_load row of the specification (signoff/cml.limits.toml: det_load_hysteresis), on the
* extracted cells at each corner. VTEST follows the replica rule as in the detector bench
* (benches/replica.inc), and bias_ref sets VBN.
* VDET is forced to VTEST less VDROP, swept down from VTEST and back up: FLAG sets at the falling
* trip point and clears at the rising one. hysteresis_mv is the rising point less the falling one, so
* a comparator with its feedback of the wrong sense reads negative. A sweep in which FLAG never
* sets or never clears, or changes back, prints no figure, and says why.

.param iref=94u itref=20n

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row
.include replica.inc

* VDET forced at VTEST less VDROP
XLOAD flag vdd 0 vbn vtest vdet det_load
EDET vdet vd vtest 0 1
VDROP 0 vd 0

* the comparator starts from its unflagged state
.nodeset v(flag)=0

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no further figure
set strict_errorhandling
* set variables carry values across analyses: each analysis starts a new plot
op
let x = v(vtest)
set vtv = "$&x"
let x = v(vtest) / 2
set thr = "$&x"
if v(flag) > $thr
  echo "det_load: FLAG is set with VDET at VTEST: no trip points"
  quit 1
end
* 0.5 mV steps over 400 mV, down then up: each point starts from the one before, so the sweep
* keeps the comparator's state. A trip point is the first point at which FLAG has changed; FLAG
* must change once in each sweep and not come back.
dc VDROP 0 0.4 0.5m
let on = v(flag) gt $thr
let n = length(on)
let x = mean(on[0,n-2] gt on[1,n-1])
if x > 0
  echo "det_load: FLAG cleared again as VDET fell: no trip points"
  quit 1
end
if on[n-1] = 0
  echo "det_load: FLAG never sets within the sweep (VDET to 400 mV below VTEST): no trip points"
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
  echo "det_load: FLAG never clears within the sweep (VDET back to VTEST): no trip points"
  quit 1
end
let x = 0.4 - mean(on) * n * 0.5m
set dclear = "$&x"
let vfall = $vtv - $dset
let vrise = $vtv - $dclear
echo "det_load: vtest $vtv falling trip $&vfall rising trip $&vrise"
let hysteresis_mv = (vrise - vfall) * 1000
print hysteresis_mv
.endc
.end

latch_hold: cml_latch holding while D toggles, D from cml_buf, CK from cml_buf or at the least swing

.param iref=94u
* the drivers' input pairs: high at VDD, low 0.42 V below it
.param vlo=0.42
* the second latch's clock pair: the swing window's least
.param vlo_window=0.3

.include row.inc
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vdd 0 vbn vtest vdet bias_ref_row
VTEST vtest 0 0
XLOAD flag vdd 0 vbn vtest vdet det_load

* steps of 1 ns, edges of 50 ps
* CK 1 0 0 0 0 0 1 0 0 0 0 0
* D  1 1 0 1 0 1 0 0 1 0 1 0
VCK cks 0 PWL(0 1 1n 1 1.05n 0 6n 0 6.05n 1 7n 1 7.05n 0)
VDS ds 0 PWL(0 1 2n 1 2.05n 0 3n 0 3.05n 1 4n 1 4.05n 0 5n 0 5.05n 1 6n 1 6.05n 0
+ 8n 0 8.05n 1 9n 1 9.05n 0 10n 0 10.05n 1 11n 1 11.05n 0)
BCKI cki 0 V = {vdd} - {vlo} * (1 - v(cks))
BCKIN cki_n 0 V = {vdd} - {vlo} * v(cks)
BDI di 0 V = {vdd} - {vlo} * (1 - v(ds))
BDIN di_n 0 V = {vdd} - {vlo} * v(ds)

* first latch: D and CK from cml_buf, each output with its swing_det
XCKB cki cki_n ck ck_n vdd 0 vbn vtest vdet cml_buf_row
XDB di di_n d d_n vdd 0 vbn vtest vdet cml_buf_row
XCKD ck ck_n vdd 0 vbn vtest vdet swing_det_row
XDD d d_n vdd 0 vbn vtest vdet swing_det_row
XL d d_n ck ck_n q q_n vdd 0 vbn vtest vdet cml_latch_row
XQD q q_n vdd 0 vbn vtest vdet swing_det_row
XQB q q_n y y_n vdd 0 vbn vtest vdet cml_buf_row

* second latch: D from its own cml_buf, CK from an ideal pair at the least swing
BCKW ckw 0 V = {vdd} - {vlo_window} * (1 - v(cks))
BCKWN ckw_n 0 V = {vdd} - {vlo_window} * v(cks)
XDBW di di_n dw dw_n vdd 0 vbn vtest vdet cml_buf_row
XDDW dw dw_n vdd 0 vbn vtest vdet swing_det_row
XLW dw dw_n ckw ckw_n qw qw_n vdd 0 vbn vtest vdet cml_latch_row
XQDW qw qw_n vdd 0 vbn vtest vdet swing_det_row
XQBW qw qw_n yw yw_n vdd 0 vbn vtest vdet cml_buf_row

.control
set num_threads=1
* any error, a failed analysis or measure among them, stops the run with no figure
set strict_errorhandling
set tstop = 12n
tran 1p $tstop 0 5p
* a measure over a window past the run's end gives 0, not an error
let n = length(time)
let tend = time[n - 1]
if tend < $tstop * 0.99995
  echo "latch_hold: the transient stopped at $&tend s, short of $tstop s: no figure is printed"
  quit 1
end

* the held state, signed: Q = 1 in steps 1 to 5, Q = 0 in steps 7 to 11
let up = v(q) - v(q_n)
let down = v(q_n) - v(q)
let up_w = v(qw) - v(qw_n)
let down_w = v(qw_n) - v(qw)
foreach latch 1 2
  if $latch = 1
    set suffix = ""
  else
    set suffix = "_w"
  end
  let lost = 0
  let least = 1
  foreach k 1 2 3 4 5 7 8 9 10 11
    if $k < 6
      set held = up$suffix
    else
      set held = down$suffix
    end
    * each step from 100 ps after its start, past CK's fall in steps 1 and 7
    let t0 = $k * 1n + 0.1n
    let t1 = $k * 1n + 1n
    meas tran held$suffix$k min $held from=$&t0 to=$&t1
    if held$suffix$k <= 0
      let lost = lost + 1
    end
    if held$suffix$k < least
      let least = held$suffix$k
    end
  end
  let steps_lost$suffix = lost
  let least_mv$suffix = least * 1000
end

* the clock driver's swing while the first latch holds
meas tran ck_high max v(ck) from=0.5n to=1n
meas tran ck_low min v(ck) from=3n to=6n
let ck_swing_mv = (ck_high - ck_low) * 1000
print steps_lost least_mv ck_swing_mv steps_lost_w least_mv_w
.endc
.end

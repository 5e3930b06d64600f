review case 2: a stacked gate's leg among cml_buf legs on one det_load, ss die at 1.08 V and 125 C
* One sg13_lv_nmos detector (1.0 um x 0.5 um). VTEST is first set to the level at which it draws
* I0 = 10 nA at a cml_buf's normal low (400 mV swing); then its leg is swept, so the runner reads
* the current at a cml_buf's low, at a cml_and2's low (300 mV swing) and at any excursion.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vsup=1.08
.csparam lbuf={vsup-0.40}
.csparam land={vsup-0.30}
VTEST vtest 0 0.9
VLEG leg 0 {vsup-0.40}
VA vtest d 0
XD d vtest leg 0 sg13_lv_nmos w=1u l=0.5u
.control
set wr_singlescale
set wr_vecnames
dc VTEST 0.5 1.2 1m
meas dc vtest_buf when i(VA)=10n
alter VTEST dc = $&vtest_buf
dc VLEG 0.3 1.0 1m
wrdata case2_stacked_ss.dat i(VA)
meas dc i_buf find i(VA) at=$&lbuf
meas dc i_and2 find i(VA) at=$&land
.endc
.end

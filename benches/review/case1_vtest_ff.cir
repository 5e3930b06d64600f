review case 1: one VTEST for every die, ff die at 1.08 V and 125 C
* Four sg13_lv_nmos detectors (1.0 um x 0.5 um, W L = 0.5 um2) on one VTEST. Their sources sit at
* a leg's normal low level for a 320 mV and a 420 mV swing, and 150 mV below each. VDET is held at
* VTEST because an idle det_load drops almost nothing; each drain's ammeter gives its current.
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vsup=1.08 exc=0.15
VTEST vtest 0 0.9
VL320 l320 0 {vsup-0.32}
VF320 f320 0 {vsup-0.32-exc}
VL420 l420 0 {vsup-0.42}
VF420 f420 0 {vsup-0.42-exc}
VAL320 vtest dl320 0
VAF320 vtest df320 0
VAL420 vtest dl420 0
VAF420 vtest df420 0
XL320 dl320 vtest l320 0 sg13_lv_nmos w=1u l=0.5u
XF320 df320 vtest f320 0 sg13_lv_nmos w=1u l=0.5u
XL420 dl420 vtest l420 0 sg13_lv_nmos w=1u l=0.5u
XF420 df420 vtest f420 0 sg13_lv_nmos w=1u l=0.5u
.control
set wr_singlescale
set wr_vecnames
* one grid for both dies, so the runner can hold VTEST fixed across them
dc VTEST 0.5 1.2 1m
wrdata case1_vtest_ff.dat i(VAL320) i(VAF320) i(VAL420) i(VAF420)
* the level a per-corner rule would name: a good detector draws I0 = 10 nA
meas dc vtest_320 when i(VAL320)=10n
meas dc vtest_420 when i(VAL420)=10n
.endc
.end

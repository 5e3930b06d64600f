chain4: four extracted cml_buf in a chain and a fifth as the load, stage 3 held to the Liberty

* corner.inc holds the kit's model sections, .temp and .param vdd of one corner
.include corner.inc
.include cml_buf.spice
.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10

.param swing=0.42 tedge=20p half=1n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VTEST vtest 0 0
* the stages draw through VCHAIN alone, so that the fixture's current is not counted
VCHAIN vdd_chain vdd 0

* bias fixture
ibias 0 VBN 47u
xbias VBN VBN VSS VSS sg13_lv_nmos w=1.55u l=0.26u ng=1

* ideal differential source at CML levels, A rising at 0.3 ns and falling at 1.3 ns
VA a 0 PULSE({vdd-swing} {vdd} 0.3n {tedge} {tedge} {half-tedge} {2*half})
VAN a_n 0 PULSE({vdd} {vdd-swing} 0.3n {tedge} {tedge} {half-tedge} {2*half})

* chain
* VDET is left open and each NWell stays its subcircuit's own node, as in the characteriser's runs
X1 a a_n y1 y1n vdd_chain vss vbn vtest vdet cml_buf
X2 y1 y1n y2 y2n vdd_chain vss vbn vtest vdet cml_buf
X3 y2 y2n y3 y3n vdd_chain vss vbn vtest vdet cml_buf
X4 y3 y3n y4 y4n vdd_chain vss vbn vtest vdet cml_buf
X5 y4 y4n y5 y5n vdd_chain vss vbn vtest vdet cml_buf

.control
set strict_errorhandling
set wr_singlescale
save v(y2) v(y2n) v(y3) v(y3n) i(vchain) @n.x3.x5.nsg13_lv_nmos[ids] @n.x3.x6.nsg13_lv_nmos[ids] @n.x3.x8.nsg13_lv_nmos[ids] @n.x3.x9.nsg13_lv_nmos[ids]
tran 0.5p 2.3n 0 0.5p
let itail = @n.x3.x5.nsg13_lv_nmos[ids] + @n.x3.x6.nsg13_lv_nmos[ids] + @n.x3.x8.nsg13_lv_nmos[ids] + @n.x3.x9.nsg13_lv_nmos[ids]
wrdata wave.txt v(y2) v(y2n) v(y3) v(y3n) i(vchain) itail
quit
.endc
.end

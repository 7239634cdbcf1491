* review case 5: clock input followers and first CML stage against the clock common mode, ff_hot

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 125
.include stand_ins.spice

.param vdd=3.465 vdd_logic=1.26

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
ven en 0 {vdd_logic}
vcb cb 0 {vdd-1.3}
xref tb vcc vdd 0 tail_reference current=1m nx=2 w=4u l=2.6u switch_w=10u ng=4

* clock pins at VCC plus an offset, at the crest of a 1 Vpp differential swing
voffset mid vcc 0
vhigh clkp mid 0.25
vlow mid clkn 0.25

* input followers and the first CML stage
xfp clkp fp cb tb en vcc 0 clock_follower
xfn clkn fn cb tb en vcc 0 clock_follower
xcml fp fn cp cn t tb en vcc 0 clock_cml

.control
* CML-style source, VCC - 0.25 V
alter voffset dc=-0.25
op
let cml_source_pair_emitter_v = v(xcml.e)
let cml_source_tail_vce_v = v(xcml.e) - v(t)
let cml_source_follower_cascode_vce_v = v(fp) - v(xfp.c)
print cml_source_pair_emitter_v cml_source_tail_vce_v cml_source_follower_cascode_vce_v

* highest common mode that keeps the CML tail within 1.5 V
dc voffset -1.0 0.1 0.005
let tail_vce = v(xcml.e) - v(t)
meas dc tail_highest_offset_v when tail_vce=1.5 cross=1

* clock still running while the path sleeps
alter ven dc=0
alter voffset dc=-0.25
op
let sleep_tail_vce_v = v(xcml.e) - v(t)
let sleep_follower_cascode_vce_v = v(fp) - v(xfp.c)
let sleep_follower_tail_vce_v = v(xfp.c) - v(xfp.t)
let sleep_switch_vds_v = v(xcml.d)
print sleep_tail_vce_v sleep_follower_cascode_vce_v sleep_follower_tail_vce_v sleep_switch_vds_v
dc voffset -1.0 0.1 0.005
let tail_vce = v(xcml.e) - v(t)
meas dc sleep_tail_highest_offset_v when tail_vce=1.5 cross=1
.endc
.end

* review case 5: clock input followers and first CML stage against the clock common mode, ss_cold

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.include stand_ins.spice

.param vdd=3.135 vdd_logic=1.14

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vcb cb 0 {vdd-1.3}
xref tb vcc vdd 0 tail_reference current=1m nx=2 w=4u l=2.6u switch_w=10u ng=4

* clock pins at VCC plus an offset, no differential: the zero crossing
voffset clkp vcc 0
vzero clkn clkp 0

* input followers and the first CML stage
vsense_f vcc vcc_f 0
xfp clkp fp cb tb vdd vcc_f 0 clock_follower
xfn clkn fn cb tb vdd vcc_f 0 clock_follower
vsense_c vcc vcc_c 0
xcml fp fn cp cn t tb vdd vcc_c 0 clock_cml

.control
let follower_nominal_ma = 2
let cml_nominal_ma = 1

* CML-style source, VCC - 0.25 V
alter voffset dc=-0.25
op
let cml_source_pair_emitter_v = v(xcml.e)
let cml_source_tail_vce_v = v(xcml.e) - v(t)
let cml_source_cml_ma = i(vsense_c) * 1e3
let cml_source_followers_ma = i(vsense_f) * 1e3
print cml_source_pair_emitter_v cml_source_tail_vce_v cml_source_cml_ma cml_source_followers_ma

* sine biased like the signal input, VCC - 1.1 V
alter voffset dc=-1.1
op
let sine_source_follower_out_v = v(fp)
let sine_source_pair_emitter_v = v(xcml.e)
let sine_source_tail_emitter_v = v(t)
let sine_source_tail_vce_v = v(xcml.e) - v(t)
let sine_source_cml_ma = i(vsense_c) * 1e3
let sine_source_followers_ma = i(vsense_f) * 1e3
print sine_source_follower_out_v sine_source_pair_emitter_v sine_source_tail_emitter_v sine_source_tail_vce_v
print sine_source_cml_ma sine_source_followers_ma

* lowest common mode that keeps 95% of the CML and follower currents
dc voffset -1.5 0.1 0.005
let cml_ma = i(vsense_c) * 1e3
let followers_ma = i(vsense_f) * 1e3
meas dc cml_ref_ma find cml_ma at=-0.25
meas dc followers_ref_ma find followers_ma at=-0.25
let cml_ratio = cml_ma / cml_ref_ma
let followers_ratio = followers_ma / followers_ref_ma
meas dc cml_lowest_offset_v when cml_ratio=0.95 cross=1
meas dc followers_lowest_offset_v when followers_ratio=0.95 cross=1
.endc
.end

* review case 1: room under the comparator input pair in operation, ss_cold

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.include stand_ins.spice

.param vdd=3.135 vdd_logic=1.14
.param i_pair_half=0.75m

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vcb_out cb_out 0 {vdd-1.3}
vcb_cmp cb_cmp 0 1.6
xref_out tb_out vcc vdd 0 tail_reference current=2m nx=4 w=8u l=2.6u switch_w=20u ng=8
xref_cmp tb_cmp vcc vdd 0 tail_reference current=0.5m nx=1 w=2u l=2u switch_w=5u ng=2

* THA and comparator active
xrla vcc la 0 rppd w=4u l=5.9u b=0
ila la 0 {i_pair_half}
xfa la oa cb_out tb_out vdd vcc 0 out_follower
cla oa 0 200f
vsense_a vcc vcc_a 0
xca oa oa ta tb_cmp vdd vcc_a 0 comparator_input

* same, comparator tail cascoded
xrlc vcc lc 0 rppd w=4u l=5.9u b=0
ilc lc 0 {i_pair_half}
xfc lc oc cb_out tb_out vdd vcc 0 out_follower
clc oc 0 200f
xcc oc oc cc tc cb_cmp tb_cmp vdd vcc 0 comparator_input_cascode

.control
op
let outp_active_v = v(oa)
let room_under_pair_v = v(xca.e) - v(ta)
let tail_emitter_v = v(ta)
let comparator_tail_ma = i(vsense_a) * 1e3
print outp_active_v room_under_pair_v tail_emitter_v comparator_tail_ma

* cascode base window that leaves 0.4 V on both the cascode and the tail
dc vcb_cmp 0.9 2.0 0.005
let cascode_vce = v(xcc.e) - v(cc)
let tail_vce = v(cc) - v(tc)
meas dc cascode_base_max_v when cascode_vce=0.4
meas dc cascode_base_min_v when tail_vce=0.4
let excess = cascode_vce - tail_vce
meas dc balanced_vce_v find tail_vce when excess=0
.endc
.end

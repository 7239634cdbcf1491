* review case 1: comparator tail in power-down behind the sleeping THA, ff_hot

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 125
.include stand_ins.spice

.param vdd=3.465 vdd_logic=1.26
.param i_pair_half=0.75m

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vsleep sleep 0 0
vcb_out cb_out 0 {vdd-1.3}
vcb_cmp cb_cmp 0 1.6

* Tail bases come from always-on replicas, standing for a keep-alive divider that holds them at the active level.
xref_out tb_out vcc vdd 0 tail_reference current=2m nx=4 w=8u l=2.6u switch_w=20u ng=8
xref_cmp tb_cmp vcc vdd 0 tail_reference current=0.5m nx=1 w=2u l=2u switch_w=5u ng=2

* THA active: its load carries half the output pair's current
xrla vcc la 0 rppd w=4u l=5.9u b=0
ila la 0 {i_pair_half}
xfa la oa cb_out tb_out vdd vcc 0 out_follower
cla oa 0 200f
xca oa oa ta tb_cmp sleep vcc 0 comparator_input

* THA asleep: its load carries nothing
xrlb vcc lb 0 rppd w=4u l=5.9u b=0
xfb lb ob cb_out tb_out sleep vcc 0 out_follower
clb ob 0 200f
xcb ob ob tb tb_cmp sleep vcc 0 comparator_input

* THA asleep, comparator tail cascoded
xrlc vcc lc 0 rppd w=4u l=5.9u b=0
xfc lc oc cb_out tb_out sleep vcc 0 out_follower
clc oc 0 200f
xcc oc oc cc tc cb_cmp tb_cmp sleep vcc 0 comparator_input_cascode

.control
op
let outp_active_v = v(oa)
let outp_sleep_v = v(ob)
let tail_vce_at_active_cm_v = v(xca.e) - v(ta)
let tail_vce_behind_sleeping_tha_v = v(xcb.e) - v(tb)
let pair_emitter_v = v(xcb.e)
let tail_emitter_v = v(tb)
let tail_base_v = v(tb_cmp)
let switch_vds_v = v(xcb.d)
let follower_cascode_vce_v = v(ob) - v(xfb.c)
let follower_tail_vce_v = v(xfb.c) - v(xfb.t)
let cascoded_cascode_vce_v = v(xcc.e) - v(cc)
let cascoded_tail_vce_v = v(cc) - v(tc)
print outp_active_v outp_sleep_v
print tail_vce_at_active_cm_v tail_vce_behind_sleeping_tha_v
print pair_emitter_v tail_emitter_v tail_base_v switch_vds_v
print follower_cascode_vce_v follower_tail_vce_v
print cascoded_cascode_vce_v cascoded_tail_vce_v

* lowest cascode base that keeps the cascode within 1.5 V in power-down
dc vcb_cmp 1.4 2.4 0.005
let cascode_vce = v(xcc.e) - v(cc)
meas dc cascode_base_min_v when cascode_vce=1.5
.endc
.end

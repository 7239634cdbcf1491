* review case 3: output pair tail in power-down, fed by the sleeping SEF, ff_hot

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 125
.include ../../cells/tha_sef.spice
.include stand_ins.spice

.param vdd=3.465 vdd_logic=1.26

* supplies and bias, held at their active levels
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vsleep sleep 0 0
vcb vcb 0 1.65
vcb_follower cb_follower 0 {vdd-1.3}
vcb_out cbo 0 {vdd-0.55}
vcb_split cb_split 0 1.6
xref_sef vtb vcc vdd 0 tail_reference current=1.2m nx=2 w=4u l=2.195u switch_w=10u ng=4
xref_clock tb_clock vcc vdd 0 tail_reference current=1m nx=2 w=4u l=2.6u switch_w=10u ng=4
xref_pair tb_pair vcc vdd 0 tail_reference current=1.5m nx=2 w=6u l=2.3u switch_w=10u ng=4
xref_split tb_split vcc vdd 0 tail_reference current=0.75m nx=1 w=3u l=2.3u switch_w=5u ng=2

* SPA loads and clock lines asleep
xrlp vcc inp 0 rppd w=4u l=2u b=0
xrln vcc inn 0 rppd w=4u l=2u b=0
xrcp vcc bcp 0 rppd w=4u l=2u b=0
xrcn vcc bcn 0 rppd w=4u l=2u b=0
xckp bcp ckp cb_follower tb_clock sleep vcc 0 clock_follower
xckn bcn ckn cb_follower tb_clock sleep vcc 0 clock_follower

* SEF asleep, driving the output pair as planned and with a split tail
xsef inp inn hp hn ckp ckn vcb vtb sleep vcc 0 tha_sef
xo hp hn lp ln cbo tb_pair sleep vcc 0 output_pair
xs hp hn lsp lsn cbo cb_split tb_split sleep vcc 0 output_pair_split

.control
op
let hold_node_v = v(hp)
let pair_emitter_v = v(xo.ep)
let tail_collector_v = v(xo.t)
let tail_emitter_v = v(xo.te)
let tail_vce_v = v(xo.t) - v(xo.te)
let switch_vds_v = v(xo.d)
let split_cascode_vce_v = v(xs.ep) - v(xs.kp)
let split_tail_vce_v = v(xs.kp) - v(xs.tp)
print hold_node_v pair_emitter_v tail_collector_v tail_emitter_v tail_vce_v switch_vds_v
print split_cascode_vce_v split_tail_vce_v

* lowest split cascode base that keeps its Vce within 1.5 V
dc vcb_split 1.2 2.4 0.005
let cascode_vce = v(xs.ep) - v(xs.kp)
meas dc split_cascode_base_min_v when cascode_vce=1.5
.endc
.end

* review case 3: room under the output pair in track, fed by the SEF, ss_cold

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.include ../../cells/tha_sef.spice
.include stand_ins.spice

.param vdd=3.135 vdd_logic=1.14

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vcb vcb 0 1.65
vcb_out cbo 0 {vdd-0.55}
vcb_split cb_split 0 1.2
xref_sef vtb vcc vdd 0 tail_reference current=1.2m nx=2 w=4u l=2.195u switch_w=10u ng=4
xref_pair tb_pair vcc vdd 0 tail_reference current=1.5m nx=2 w=6u l=2.3u switch_w=10u ng=4
xref_split tb_split vcc vdd 0 tail_reference current=0.75m nx=1 w=3u l=2.3u switch_w=5u ng=2

* SPA output in track through its load, with a differential offset for the signal peak
vcm cm 0 {vdd-0.25}
vpeak sp cm 0
esn sn cm cm sp 1
xrlp sp inp 0 rppd w=4u l=2u b=0
xrln sn inn 0 rppd w=4u l=2u b=0

* clock held in track
vckp ckp 0 {vdd-1.1}
vckn ckn 0 {vdd-1.5}

* SEF in track, driving the output pair as planned and with a split tail
xsef inp inn hp hn ckp ckn vcb vtb vdd vcc 0 tha_sef
vsense_o vcc vcc_o 0
xo hp hn lp ln cbo tb_pair vdd vcc_o 0 output_pair
xs hp hn lsp lsn cbo cb_split tb_split vdd vcc 0 output_pair_split

.control
op
let hold_node_v = v(hp)
let tail_collector_v = v(xo.t)
let tail_emitter_v = v(xo.te)
let room_above_tail_emitter_v = v(xo.t) - v(xo.te)
let pair_ma = i(vsense_o) * 1e3
let split_room_v = v(xs.ep) - v(xs.tp)
print hold_node_v tail_collector_v tail_emitter_v room_above_tail_emitter_v pair_ma split_room_v

* split cascode base window leaving 0.4 V on cascode and tail, at rest and at the negative peak
dc vcb_split 0.8 2.0 0.005
let cascode_vce = v(xs.en_) - v(xs.kn)
let tail_vce = v(xs.kn) - v(xs.tn)
meas dc split_cascode_base_max_v when cascode_vce=0.4
meas dc split_cascode_base_min_v when tail_vce=0.4
let excess = cascode_vce - tail_vce
meas dc split_balanced_vce_v find tail_vce when excess=0
alter vpeak dc=0.125
op
let peak_hold_node_low_v = v(hn)
let peak_split_room_low_v = v(xs.en_) - v(xs.tn)
let peak_room_above_tail_emitter_v = v(xo.t) - v(xo.te)
print peak_hold_node_low_v peak_split_room_low_v peak_room_above_tail_emitter_v
dc vcb_split 0.8 2.0 0.005
let cascode_vce = v(xs.en_) - v(xs.kn)
let tail_vce = v(xs.kn) - v(xs.tn)
meas dc peak_split_cascode_base_max_v when cascode_vce=0.4
meas dc peak_split_cascode_base_min_v when tail_vce=0.4
let excess = cascode_vce - tail_vce
meas dc peak_split_balanced_vce_v find tail_vce when excess=0
.endc
.end

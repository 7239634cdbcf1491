* review case 2: first-order comparator preamplifier behind the THA's held waveform

.param f_in=2g amplitude=0.25 level=4m period=125p
.param t_hold={8*period + period/2}
.param t_zero={t_hold - asin(level/amplitude)/(2*3.141592653589793*f_in)}

* input, full scale, rising through +4 mV at the track-to-hold edge
bin in 0 v = {amplitude}*sin(2*pi*{f_in}*(time - {t_zero}))

* ideal track-and-hold: track while clk is high
* The clock edge is centred on t_hold, so the switch opens at the +4 mV instant.
vclk clk 0 pulse(1 0 {period/2 - 0.05p} 0.1p 0.1p {period/2 - 0.1p} {period})
s1 in held clk 0 sampler
.model sampler sw vt=0.5 ron=1m roff=1e15
ch held 0 1p

* The decisions bench of the comparator: +-4 mV, each for a whole period.
vbench bench 0 pulse({-level} {level} 0 0.1p 0.1p {period - 0.1p} {2*period})

* first-order preamplifiers, unity gain
.subckt preamp in out tau=25p
g1 0 out in 0 1m
r1 out 0 1k
c1 out 0 {tau/1k}
.ends preamp
xp25 held p25 preamp tau=25p
xb25 bench b25 preamp tau=25p
xp20 held p20 preamp tau=20p
xp15 held p15 preamp tau=15p
xp10 held p10 preamp tau=10p

.tran 0.05p {t_hold + period} 0 0.05p

.control
run
let t_edge = 8*125p + 62.5p
let t_mid = t_edge + 31.25p
let t_end = t_edge + 62.5p - 0.1p
let t_bench = 9*125p - 0.1p
meas tran held_v find v(held) at=$&t_end
meas tran tha_at_hold_edge_v find v(held) at=$&t_edge
meas tran preamp_at_hold_edge_v find v(p25) at=$&t_edge
meas tran preamp_at_mid_hold_v find v(p25) at=$&t_mid
meas tran preamp_at_end_of_hold_v find v(p25) at=$&t_end
meas tran bench_at_end_of_period_v find v(b25) at=$&t_bench
meas tran preamp_20ps_at_end_of_hold_v find v(p20) at=$&t_end
meas tran preamp_15ps_at_end_of_hold_v find v(p15) at=$&t_end
meas tran preamp_10ps_at_end_of_hold_v find v(p10) at=$&t_end
let held_mv = held_v * 1e3
let lag_at_hold_edge_mv = (tha_at_hold_edge_v - preamp_at_hold_edge_v) * 1e3
let preamp_at_hold_edge_mv = preamp_at_hold_edge_v * 1e3
let preamp_at_mid_hold_mv = preamp_at_mid_hold_v * 1e3
let preamp_at_end_of_hold_mv = preamp_at_end_of_hold_v * 1e3
let end_of_hold_error_mv = preamp_at_end_of_hold_mv - held_mv
let bench_error_mv = bench_at_end_of_period_v * 1e3 - 4
let preamp_20ps_at_end_of_hold_mv = preamp_20ps_at_end_of_hold_v * 1e3
let preamp_15ps_at_end_of_hold_mv = preamp_15ps_at_end_of_hold_v * 1e3
let preamp_10ps_at_end_of_hold_mv = preamp_10ps_at_end_of_hold_v * 1e3
print held_mv lag_at_hold_edge_mv preamp_at_hold_edge_mv preamp_at_mid_hold_mv
print preamp_at_end_of_hold_mv end_of_hold_error_mv bench_error_mv
print preamp_20ps_at_end_of_hold_mv preamp_15ps_at_end_of_hold_mv preamp_10ps_at_end_of_hold_mv
.endc
.end

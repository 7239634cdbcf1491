* review case 4: cascode base lines from the keep-alive divider at wake-up, ss_cold

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.include ../../cells/tha_sef.spice
.include stand_ins.spice

.param vdd=3.135 vdd_logic=1.14
.param r_top=1.368meg r_middle=0.195meg r_bottom=1.737meg
.param r_buffer_top=0.405meg r_buffer_middle=0.174meg r_buffer_bottom=2.721meg
.param i_buffer=100u

* SEF in track and both output followers, on the two cascode base lines
.subckt cascode_loads vcc quiet logic upper lower en gnd
xref_sef vtb quiet logic gnd tail_reference current=1.2m nx=2 w=4u l=2.195u switch_w=10u ng=4
xref_out tb_out quiet logic gnd tail_reference current=2m nx=4 w=8u l=2.6u switch_w=20u ng=8
vinp quiet inp_s 0.25
vinn quiet inn_s 0.25
xrlp inp_s inp gnd rppd w=4u l=2u b=0
xrln inn_s inn gnd rppd w=4u l=2u b=0
vckp quiet ckp 1.1
vckn quiet ckn 1.5
xsef inp inn hp hn ckp ckn lower vtb en vcc gnd tha_sef
vbase quiet fb 0.3
xfp fb op upper tb_out en vcc gnd out_follower
xfn fb on upper tb_out en vcc gnd out_follower
cop op gnd 200f
con on gnd 200f
.ends cascode_loads

* supplies and enable
* Each copy has its own tail base replicas on the quiet supply: a starved copy draws heavy base current and would pull a shared one.
vquiet quiet 0 {vdd}
vlogic logic 0 {vdd_logic}
ven en 0 pulse(0 {vdd_logic} 10n 100p 100p 10u 20u)

* lines held ideally at the divider's open-circuit levels, set for this corner
vcc_ideal vcc_ideal 0 {vdd}
vupper_ideal upper_ideal 0 {vdd*(r_middle+r_bottom)/(r_top+r_middle+r_bottom)}
vlower_ideal lower_ideal 0 {vdd*r_bottom/(r_top+r_middle+r_bottom)}
xideal vcc_ideal quiet logic upper_ideal lower_ideal en 0 cascode_loads

* lines from the keep-alive divider alone
vcc_divider vcc_divider 0 {vdd}
r1d vcc_divider upper_divider {r_top}
r2d upper_divider lower_divider {r_middle}
r3d lower_divider 0 {r_bottom}
cud upper_divider 0 1p
cld lower_divider 0 1p
xdivider vcc_divider quiet logic upper_divider lower_divider en 0 cascode_loads

* lines from followers switched by EN, their bases on the divider
* The pull-downs are ideal: this copy shows the lines' timing and the level step between modes, not the buffer's own stress.
vcc_buffer vcc_buffer 0 {vdd}
r1b vcc_buffer upper_tap {r_buffer_top}
r2b upper_tap lower_tap {r_buffer_middle}
r3b lower_tap 0 {r_buffer_bottom}
xqbu vcc_buffer upper_tap upper_buffer 0 npn13G2 Nx=1
xqbl vcc_buffer lower_tap lower_buffer 0 npn13G2 Nx=1
gpu upper_buffer 0 en 0 {i_buffer/vdd_logic}
gpl lower_buffer 0 en 0 {i_buffer/vdd_logic}
cub upper_buffer 0 1p
clb lower_buffer 0 1p
xbuffer vcc_buffer quiet logic upper_buffer lower_buffer en 0 cascode_loads

.tran 0.1n 5u 0 2n

.control
run
let i_ideal = -i(vcc_ideal)
let i_divider = -i(vcc_divider)
let i_buffer = -i(vcc_buffer)
let deviation_divider = abs(i_divider/i_ideal - 1)

* plan: divider alone
meas tran sleep_divider_a find i_divider at=5n
meas tran upper_sleep_v find v(upper_divider) at=5n
meas tran lower_sleep_v find v(lower_divider) at=5n
meas tran upper_20ns_v find v(upper_divider) at=30n
meas tran lower_20ns_v find v(lower_divider) at=30n
meas tran upper_final_v find v(upper_divider) at=4.9u
meas tran lower_final_v find v(lower_divider) at=4.9u
meas tran ideal_final_a find i_ideal at=4.9u
meas tran divider_final_a find i_divider at=4.9u
meas tran upper_base_a find i(vupper_ideal) at=4.9u
meas tran lower_base_a find i(vlower_ideal) at=4.9u
meas tran divider_10pct_low_s when deviation_divider=0.1 cross=last

* fix: switched followers
meas tran sleep_buffer_a find i_buffer at=5n
meas tran buffer_final_a find i_buffer at=4.9u
meas tran upper_buffer_sleep_v find v(upper_buffer) at=5n
meas tran lower_buffer_sleep_v find v(lower_buffer) at=5n
meas tran upper_buffer_active_v find v(upper_buffer) at=4.9u
meas tran lower_buffer_active_v find v(lower_buffer) at=4.9u
let upper_error = abs(v(upper_buffer) - upper_buffer_active_v)
let lower_error = abs(v(lower_buffer) - lower_buffer_active_v)
meas tran upper_buffer_settle_s when upper_error=5m cross=last
meas tran lower_buffer_settle_s when lower_error=5m cross=last

let sleep_divider_ua = sleep_divider_a * 1e6
let ideal_final_ma = ideal_final_a * 1e3
let divider_final_ma = divider_final_a * 1e3
let line_base_current_ua = -(upper_base_a + lower_base_a) * 1e6
let divider_10pct_low_ns = divider_10pct_low_s * 1e9 - 10
let sleep_buffer_ua = sleep_buffer_a * 1e6
let buffer_final_ma = buffer_final_a * 1e3
let upper_step_v = upper_buffer_sleep_v - upper_buffer_active_v
let lower_step_v = lower_buffer_sleep_v - lower_buffer_active_v
let upper_buffer_settle_ns = upper_buffer_settle_s * 1e9 - 10
let lower_buffer_settle_ns = lower_buffer_settle_s * 1e9 - 10
print sleep_divider_ua upper_sleep_v lower_sleep_v upper_20ns_v lower_20ns_v upper_final_v lower_final_v
print line_base_current_ua ideal_final_ma divider_final_ma divider_10pct_low_ns
print sleep_buffer_ua buffer_final_ma upper_buffer_sleep_v lower_buffer_sleep_v upper_buffer_active_v lower_buffer_active_v
print upper_step_v lower_step_v upper_buffer_settle_ns lower_buffer_settle_ns
.endc
.end

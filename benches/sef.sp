* tha_sef hold-mode feedthrough, cell alone
* Two copies of the cell: x1 with the clock held in track, x2 held in hold.
* Each input is driven through a resistor equal to the SPA load from the SPA's track level.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tha_sef.spice

.param vdd=3.3 vdd_logic=1.2
* hand point: SEF cascode line at 0.4938 VCC, tail replica resistor as R_E
.param vin={vdd-0.25} vckh={vdd-1.1} vckl={vdd-1.5} vcb={0.4938*vdd} iref=1.2m

* supplies and bias
vcc vcc 0 {vdd}
ven en 0 {vdd_logic}
vcb vcb 0 {vcb}
* hold-cascode line: a diode-connected npn13G2 from VCC, as the bias cell drives it
xqh vcc vcc vch 0 npn13G2 Nx=4
ich vch 0 50u
iref vcc vtb {iref}
xqb vtb vtb tb 0 npn13G2 Nx=2
xrb tb db 0 rppd w=4u l=1.775u b=0
xmb db en 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

* differential drive through the SPA load
vsp sp 0 dc {vin} ac 0.5
vsn sn 0 dc {vin} ac 0.5 180
xrlp1 sp inp1 0 rppd w=4u l=2u b=0
xrln1 sn inn1 0 rppd w=4u l=2u b=0
xrlp2 sp inp2 0 rppd w=4u l=2u b=0
xrln2 sn inn2 0 rppd w=4u l=2u b=0

* clocks held
vckh ckh 0 {vckh}
vckl ckl 0 {vckl}

x1 inp1 inn1 htp htn ckh ckl vch vcb vtb en vcc 0 tha_sef
x2 inp2 inn2 hhp hhn ckl ckh vch vcb vtb en vcc 0 tha_sef

* The held nodes would float at DC, pulled down by the track switch's leakage.
* Hold them at the track level, low-pass filtered so no signal comes along,
* through 10 Meg: at 4 GHz that is 25000 times the impedance of C_H.
ehp hrp 0 htp 0 1
ehn hrn 0 htn 0 1
rfp hrp hfp 1meg
rfn hrn hfn 1meg
cfp hfp 0 1u
cfn hfn 0 1u
egp hgp 0 hfp 0 1
egn hgn 0 hfn 0 1
rhp hgp hhp 10meg
rhn hgn hhn 10meg

.control
op
print v(htp) v(hhp) v(x2.bp) v(x1.bp) v(x1.kp) v(x1.sp) v(x2.kp) v(x2.sp) v(x1.cp) v(x1.tp) v(vtb) v(vch)
ac dec 20 10e6 40e9
let track = db(v(htp)-v(htn))
let hold = db(v(hhp)-v(hhn))
meas ac gain_track_db find track at=100e6
meas ac gain_hold_db find hold at=4e9
let feedthrough_db = gain_hold_db - gain_track_db
print feedthrough_db
.endc
.end

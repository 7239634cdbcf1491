* tha_sef sampled transient, 32 clock periods at 8 GS/s
* Times the cell's transient for the extracted-to-schematic run-time ratio; no row reads it.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tha_sef.spice

.param vdd=3.3 vdd_logic=1.2
.param vin={vdd-0.25} vckm={vdd-1.3} vcb={0.4938*vdd} iref=1.2m fclk=8g fin={17/128*8g}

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

* 0.5 Vpp differential input through the SPA load
vsp sp 0 sin({vin} 0.125 {fin})
vsn sn 0 sin({vin} -0.125 {fin})
xrlp sp inp 0 rppd w=4u l=2u b=0
xrln sn inn 0 rppd w=4u l=2u b=0

* clock, track while CKP is high
vckp ckp 0 sin({vckm} 0.2 {fclk})
vckn ckn 0 sin({vckm} -0.2 {fclk})

x1 inp inn hp hn ckp ckn vch vcb vtb en vcc 0 tha_sef

.control
tran 1p 4n
let out = v(hp) - v(hn)
meas tran out_pp pp out from=1n to=4n
.endc
.end

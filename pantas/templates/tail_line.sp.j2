* Tail line: a replica at {{ l.reference_ma }} mA per emitter and a buffer in place of the line follower.
* The reference follows rppd's sheet corner only, as the hand point's law has it: a sense resistor's
* current, scaled back by rppd's temperature law.
xrs vcc rs 0 rppd w={{ l.replica_w }}u l={{ l.replica_l }}u b=0
vrs rs 0 0
bref vcc vr i={ {{ l.reference_ma }}m*{{ l.replica_nominal_ohm }}/vdd } * i(vrs) * (1 + {{ l.rppd_tc1 }}*(temper-27) + {{ l.rppd_tc2 }}*(temper-27)^2)
xqr vr vr tr 0 npn13G2 Nx=1
xrr tr dr 0 rppd w={{ l.replica_w }}u l={{ l.replica_l }}u b=0
xmr dr {{ replica_gate | default("en") }} 0 0 sg13_lv_nmos w={{ l.replica_switch_w }}u l=0.13u ng=1
evt vt 0 vr 0 1

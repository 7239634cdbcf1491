* stand-ins for review decks: THA and comparator parts not yet built, sized from the plan

* tail base from a diode replica of a switched tail, always on
.subckt tail_reference tb vcc on gnd current=1m nx=1 w=2u l=2u switch_w=5u ng=2
iref vcc tb {current}
xq tb tb t gnd npn13G2 Nx={nx}
xr t d gnd rppd w={w} l={l} b=0
xm d on gnd gnd sg13_lv_nmos w={switch_w} l=0.13u ng={ng}
.ends tail_reference

* THA output follower with cascoded tail, 2 mA
.subckt out_follower b e cb tb en vcc gnd
xqf vcc b e gnd npn13G2 Nx=8
xqc e cb c gnd npn13G2 Nx=4
xqt c tb t gnd npn13G2 Nx=4
xr t d gnd rppd w=8u l=2.6u b=0
xm d en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=8
.ends out_follower

* clock line follower with cascoded tail, 1 mA, fed from a CML load
.subckt clock_follower b e cb tb en vcc gnd
xqf vcc b e gnd npn13G2 Nx=2
xqc e cb c gnd npn13G2 Nx=2
xqt c tb t gnd npn13G2 Nx=2
xr t d gnd rppd w=4u l=2.6u b=0
xm d en gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4
.ends clock_follower

* output pair as planned: cascode on top, R_D per side to one tail, 1.5 mA
.subckt output_pair hp hn lp ln cbo tb en vcc gnd
xrop vcc lp gnd rppd w=4u l=5.9u b=0
xron vcc ln gnd rppd w=4u l=5.9u b=0
xqcp lp cbo cp gnd npn13G2 Nx=1
xqcn ln cbo cn gnd npn13G2 Nx=1
xqp cp hp ep gnd npn13G2 Nx=1
xqn cn hn en_ gnd npn13G2 Nx=1
xrdp ep t gnd rppd w=4u l=3.85u b=0
xrdn en_ t gnd rppd w=4u l=3.85u b=0
xqt t tb te gnd npn13G2 Nx=2
xr te d gnd rppd w=6u l=2.3u b=0
xm d en gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4
.ends output_pair

* output pair with the tail split per side, each half cascoded, R_D between the emitters
.subckt output_pair_split hp hn lp ln cbo cb tb en vcc gnd
xrop vcc lp gnd rppd w=4u l=5.9u b=0
xron vcc ln gnd rppd w=4u l=5.9u b=0
xqcp lp cbo cp gnd npn13G2 Nx=1
xqcn ln cbo cn gnd npn13G2 Nx=1
xqp cp hp ep gnd npn13G2 Nx=1
xqn cn hn en_ gnd npn13G2 Nx=1
xrd ep en_ gnd rppd w=4u l=7.7u b=0
xqkp ep cb kp gnd npn13G2 Nx=1
xqkn en_ cb kn gnd npn13G2 Nx=1
xqtp kp tb tp gnd npn13G2 Nx=1
xqtn kn tb tn gnd npn13G2 Nx=1
xrp tp dp gnd rppd w=3u l=2.3u b=0
xrn tn dn gnd rppd w=3u l=2.3u b=0
xmp dp en gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2
xmn dn en gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2
.ends output_pair_split

* comparator input pair, plain switched tail, 0.5 mA
.subckt comparator_input inp inn t tb en vcc gnd
xrp vcc op gnd rppd w=2u l=4u b=0
xrn vcc on gnd rppd w=2u l=4u b=0
xqp op inp e gnd npn13G2 Nx=1
xqn on inn e gnd npn13G2 Nx=1
xqt e tb t gnd npn13G2 Nx=1
xr t d gnd rppd w=2u l=2u b=0
xm d en gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2
.ends comparator_input

* comparator input pair, cascoded switched tail
.subckt comparator_input_cascode inp inn c t cb tb en vcc gnd
xrp vcc op gnd rppd w=2u l=4u b=0
xrn vcc on gnd rppd w=2u l=4u b=0
xqp op inp e gnd npn13G2 Nx=1
xqn on inn e gnd npn13G2 Nx=1
xqc e cb c gnd npn13G2 Nx=1
xqt c tb t gnd npn13G2 Nx=1
xr t d gnd rppd w=2u l=2u b=0
xm d en gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2
.ends comparator_input_cascode

* CML stage of the clock path, 1 mA, plain switched tail
.subckt clock_cml inp inn outp outn t tb en vcc gnd
xrp vcc outn gnd rppd w=4u l=3.75u b=0
xrn vcc outp gnd rppd w=4u l=3.75u b=0
xqp outn inp e gnd npn13G2 Nx=2
xqn outp inn e gnd npn13G2 Nx=2
xqt e tb t gnd npn13G2 Nx=2
xr t d gnd rppd w=4u l=2.6u b=0
xm d en gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4
.ends clock_cml

# Switched emitter follower cell (tha_sef)

The switched emitter follower (SEF) holds the sample. Each side has a follower Q_F whose base is fed from the SPA output through R_H and whose emitter is the hold node H with C_H to ground. A switched tail steers I_SEF either through the track switch Q_T into H, or through the hold switch Q_H into the base node B, so that B falls by I_SEF (R_L + R_H) and Q_F turns off. Q_H reaches B through its own cascode Q_K, whose base sits on the line VCH, a Vbe below VCC. Under the two switches sit a cascode HBT, the tail HBT, its emitter resistor R_E and an sg13_lv_nmos power-down switch. The stabilisation branch is a copy of all of this (Q_G, R_J, its own hold cascode Q_L and switched tail) whose capacitor C_H2 = C_H runs from its emitter to the emitter node S of the principal branch's switches. While C_H charges, C_H2 injects the same current into S, so Q_F's emitter current and its Vbe stay constant. A MIM capacitor C_FF from the opposite input to H cancels the charge that crosses Q_F's base-emitter capacitance in hold.

The netlist is rendered from pantas/templates/tha_sef.spice.j2 and sizing/tha.toml into cells/tha_sef.spice. The sizing is the hand point that `pantas hand` writes from the specification and the device facts (doc/hand_point.md).

## Ports

| port | direction | level | function |
|---|---|---|---|
| INP, INN | input | VCC - 0.25 V in track, 0.5 Vpp differential | SPA outputs, each with R_L (147.7 ohm in the hand point) to VCC |
| HP, HN | output | about VCC - 1.1 V | hold nodes, to the output pair |
| CKP, CKN | input | high VCC - 1.1 V, low VCC - 1.5 V | SEF clock; CKP high means track |
| VCH | input | VCC less a Vbe at 12.5 uA per emitter (2.57 V at tt), in both modes | hold-cascode base, from the bias cell |
| VCB | input | 0.4938 VCC (1.63 V at 3.3 V), in both modes | tail cascode base, from the bias cell |
| VTB | input | about 1.1 V, 0.3313 VCC in power-down | tail base, from the reference cell |
| EN | input | 1.2 V CMOS | high: active |
| VCC, GND | supply | 3.3 V, 0 V | |

## Sizing

| item | value | reason |
|---|---|---|
| I_SEF | 1.2 mA per branch, four branches | the architecture's SEF budget |
| C_H, C_H2 | 4 MIM units of 4.03 um, 100.0 fF | the least array of at least 100 fF, kT/C of 0.29 mV differential |
| Q_F, Q_G | npn13G2 Nx = 2 | see below |
| Q_T, Q_H | Nx = 1 | 1.2 mA is near the peak fT of one emitter |
| Q_K, Q_L | Nx = 1 | the same current as Q_H, and the least collector capacitance on B |
| cascode, tail | Nx = 2 | lower Vbe, so more room in the stack |
| R_H | 60 ohm, rppd 4 um wide | hold-mode base drop, below |
| R_E | 132.7 ohm, rppd 4 um wide | the tail line's replica runs at 0.2 mA per emitter and drops 0.2 V; this tail runs at 0.6 mA per emitter, so its higher Vbe leaves 0.16 V |
| rppd width | 4 um | 1.2 mA at the kit's 0.3 mA per um |
| power-down switch | sg13_lv_nmos 10 um / 0.13 um, 4 fingers | 83 mV at 1.2 mA, tt |
| C_FF | MIM 1.775 um, 5.01 fF | equal to C_be of Q_F in hold |

The follower's size is a trade. Its output resistance, 1/gm plus the emitter resistance (28.5 ohm at Nx = 1), sets the hold-node pole with C_H. Its base-emitter capacitance in hold, about 2.4 fF per Nx, is what C_FF must cancel, and a MIM capacitor follows the cap corner while C_be follows the HBT corner. At Nx = 2 the residual at the skew corners stays about 8 dB inside the limit, and the output resistance is 36 ohm at tt, a 44 GHz pole with 101 fF. The hold-node pole at ss_hot is left to the THA's bandwidth budget.

R_H follows from the hold-mode base drop. Both the principal and the stabilisation branch steer their tail into their own R_H in hold, and both R_H hang on the same SPA load, so the base of Q_F falls by I_SEF (2 R_L + R_H). 2 I_SEF R_L alone is 0.36 V. The hand point takes the least R_H that leaves Q_F under 0.24 uA (a tenth of the 2.4 uA droop budget) at the lowest held sample at every corner: 53 ohm at ss_hot and 54 ohm at ff_hot, rounded up to 60 ohm. An earlier hand figure of 250 ohm counted only one branch's current in R_L.

C_FF equals C_be of Q_F at the hold point. With a sample at the common mode, Q_F has 0.42 V forward bias in hold in the hand point (0.44 V in the bench), and the device facts give 5.02 fF there. A MIM of 1.775 um by 1.775 um gives 5.01 fF. The hand point counts Q_K's collector capacitance on B, where Q_H's used to be; with the same Nx the two are alike, and `pantas hand` left C_FF at 1.775 um after the cascode went in.

## Size ranges

Every size of the cell has a range in pantas/cells/sef.py, and the sizing is refused outside it. The optimiser may move each size anywhere within its range, so the layout generator must be clean over the whole of it, not only at the hand point. CI therefore draws the cell twice more, with every size at the low end of its range and with every size at the high end (`make edges`, which writes build/edge/low and build/edge/high), and signs both off through DRC, LVS and extraction (`make signoff-edges`).

| size | low | high | reason |
|---|---|---|---|
| I_SEF | 0.6 mA | 2.4 mA | half to twice the hand point; R_E and the least R_H scale with it |
| Nx of every HBT | 1 | 4 | 0.6 mA or more per emitter at 2.4 mA, where fT stays near its peak |
| R_H | 55 ohm | 400 ohm | the least R_H over the corners is 365 ohm at 0.6 mA (Nx = 1) and none at 2.4 mA (Nx = 4), where 2 I_SEF R_L alone drops enough |
| R_E | 50 ohm | 350 ohm | 66 ohm at 2.4 mA to 349 ohm at 0.6 mA with Nx = 4 from the tail equation at tt; 4 um of rppd cannot go under 50 ohm, so at 2.4 mA the tail needs Nx = 2 or more (51.5 ohm) |
| rppd width, R_H and R_E | 4 um | 8 um | 0.3 mA per um at the top of I_SEF |
| C_H unit side | 2.8 um | 5.8 um | half to twice the hold capacitance |
| C_H units | 4 | 4 | the common-centroid array holds four units for each capacitor |
| C_FF side | 1.145 um | 3.0 um | C_be of one to four emitters with the corners' spread; the low end is the kit's least MIM area (MIM.f, 1.30 um2) |
| power-down switch width | 5 um | 20 um | Ron scales with I_SEF |
| power-down switch length | 0.13 um | 0.13 um | the least length; a longer one only costs width |
| power-down switch fingers | 2 | 8 | 2.5 um fingers at both ends |

| sizing | area | DRC, LVS, extraction |
|---|---|---|
| committed point | 8984 um2 | pass (full sign-off) |
| every size at its low end | 7465 um2 | pass |
| every size at its high end | 15335 um2 | pass |

The edge figures come from `make signoff-edges` on the working tree of commit 11e2154, and the committed point's from `signoff run signoff/tha.toml` in CI. To hold at the edges the generator derives the capacitor array's pitch from the TopMetal1 and TopMetal2 rules as well as from the unit, shares one TopVia2 between two landings on a small top plate, lands C_H2's wire on the stabilising follower's emitter wire at any switch Nx, centres the tail and the cascode on their own widths, and widens a column to its widest row. At the committed point none of this moves a shape (an XOR of the old and new layouts is empty). Ten mixed points (for example every Nx at 4 with the other sizes at their low ends) were drawn once and passed DRC and LVS, with R_H and R_E ranges of 240 and 270 ohm at their top, before these were widened.

The planted fault tests/faults/topvia2_every_landing.patch gives every landing on a hold-capacitor top plate its own TopVia2, as the generator did before. The committed array is drawn as before, and only the low edge shows it (TV2.a at two places, where two TopVia2 overlap on a 2.52 um plate). Its [[fault]] entry runs `make signoff-edges` on the faulty copy, and `signoff run signoff/tha.toml --only faults` caught it in a trial run.

The sizing also checks the rppd current density (0.3 mA per um of width) and the rppd's least length, so not every combination inside the ranges is allowed. Both edges are. The R_H and R_E figures above come from the hand point's own equations (`hold_resistor` and the tail equation in pantas/hand.py and pantas/equations/bias.py), run with I_SEF and Nx set to the ends of their ranges.

## The hold-switch stack

Without its cascode the hold switch is off in track with its collector on B, one Vbe above H, and its emitter on S, one Vbe below the clock, so it sees B - S. In the first cell that was 1.64 to 1.97 V over the corners against the 1.5 V limit (the planted fault hold_cascode_shorted, which puts it back, in `signoff run signoff/tha.toml`, extracted). Raising the clock does not help, because the hold switch's Vce less the track switch's is Q_F's Vbe plus the signal swing, and at ss_cold the track switch would be left with about 0.28 V.

With Q_K the stack from B down is Q_K, Q_H, then the tail cascode and tail shared with Q_T. In track Q_H is off, and K floats at the Vbe that carries Q_H's off current below VCH. Q_H and Q_K then share B - S, each about 1 V. In hold Q_H carries I_SEF from B through Q_K. Q_H's Vce is then VCH less the clock's high level (with equal Vbe in Q_K and Q_H), and Q_K's is B less VCH plus a Vbe.

VCH cannot sit as high as VCC - 0.5 V, because it comes from an npn13G2 follower whose base is at VCC at most, and it must not go lower than needed, because in hold Q_H has only VCH less the clock's high level. The clock's high level is CML2's common drop (0.26 V) and a Vbe of F2 at 0.45 mA per emitter below VCC, so Q_H gets that drop plus the difference of the two Vbe. The hand point first took VCH a Vbe at 50 uA below VCC (Nx = 1), which left Q_H 0.29 V in hold at ff_cold in the soa bench (ngspice on the schematic at each corner). The line's follower now has Nx = 4 at the same 50 uA, a Vbe at 12.5 uA per emitter, which is 38 mV higher at tt. In power-down the follower's tail is off, so VCH rises to a leakage Vbe below VCC. VCB keeps its one level, 0.4938 VCC, in both modes, so the tail cascodes see the same line on entering power-down as in sleep.

| node | track (V) | hold (V) | power-down (V) |
|---|---|---|---|
| B | 3.049 | 2.635 | 3.300 |
| H | 2.200 | 2.190 | 2.892 |
| VCH | 2.564 | 2.564 | 2.926 |
| K | 2.077 | 1.678 | 2.506 |
| S | 1.313 | 1.308 | 2.450 |
| tail cascode emitter | 0.776 | 0.776 | 1.206 |

Track and hold are from benches/sef.sp at tt on the schematic (`pantas.simulate`, the hold copy with its sample at the common mode). Power-down is the soa bench's xsa copy (clock path asleep) at tt on the schematic. The voltage plan in doc/hand_point.md gives the same stack at every corner (K 2.080 V in track and 1.680 V in hold at tt).

| device | track | hold |
|---|---|---|
| Q_K | 0.97 V | 0.96 V |
| Q_H | 0.76 V | 0.37 V |
| Q_T | 0.89 V | 0.88 V |
| tail cascode, tail | 0.54 V each | 0.54 V each |
| power-down switch | 83 mV | 83 mV |

## Operating point at tt

From the bench's operating point (benches/sef.sp at tt on the schematic, run through pantas.simulate), beside the hand voltage plan of the same stack (tests/test_hand.py and tests/test_soa.py compare them):

| quantity | bench | hand |
|---|---|---|
| Q_F Vbe in track | 0.850 V | 0.852 V |
| base drop in hold | 0.415 V | 0.428 V |
| Q_F Vbe in hold | 0.445 V | 0.423 V |
| track switch Vce | 0.887 V | 0.886 V |
| hold cascode Vce in track, in hold | 0.972 V, 0.957 V | 0.970 V, 0.941 V |
| hold switch Vce in track, in hold | 0.764 V, 0.370 V | 0.768 V, 0.368 V |
| tail cascode Vce | 0.537 V | 0.535 V |
| tail Vce | 0.537 V | 0.540 V |
| power-down switch Vds | 83 mV | 79 mV |

The hand drop counts the SPA's own current in R_L, which this bench's ideal source does not carry.

## Track response

On its own bench (benches/sef.sp at tt on the schematic, each input driven from an ideal source through a 2 um rppd) the input node falls 3 dB at 33.6 GHz and the hold node at 35.3 GHz (ngspice AC as tests/test_hand.py runs it, on the cell of commit 88c9841). The hand model gives 35.4 and 36.7 GHz. It comes this close only because it counts the stabilisation branch. C_H2's charging current leaves Q_F's emitter current, so Q_F drives C_FF and its track switch but not C_H, and only Q_G loads the input with a follower into 100 fF. A model that loads both followers with C_H puts twice that follower's input impedance on the SPA load and reads the input node with a resonance that the cell does not have.

## Safe operating area

benches/sef_soa.sp is written by `pantas render --benches` (pantas/soa.py) from the hand point. It holds seven copies of the cell at their operating points: track with the full-scale input each way (xtp, xtn), hold with the SPA silenced and each hold node held at a full-scale sample through 10 Mohm (xhp, xhn), and power-down with the SPA asleep, once with the clock held each way at its operating levels (xst, xsh) and once with the clock path asleep (xsa). The inputs see R_L from VCC with the SPA's current at the full-scale input. The lines are driven as the bias cell will drive them: VCH by a diode-connected follower over a cascoded, switched tail, the SEF clock through F2 from stand-ins of CML2's loads, VCB and the cascode lines by sources at one level in both modes, and VTB by the replica in operation and 0.3313 VCC asleep. The deck prints every node of every copy to a file, and `python -m pantas.soa`, run by signoff after each run, prints the largest collector-emitter voltage, reverse base-emitter voltage and lv device voltage. Three rows of signoff/tha.toml hold them at the specification's limits at seven corners on the extracted netlist. The reverse base-emitter figure is negative where every junction is forward-biased, and the bench lists it as printed so. In power-down every current is off and the copies' nodes are set by leakage alone. Six extractions of the same layout gave five different netlists, and on one of them the operating point at ss_hot did not converge, so the deck puts 1e13 ohm from every node to ground (ngspice's rshunt). Over the five netlists and seven corners (ngspice on each signoff run deck) this moved the figures by 2 mV at most, except the reverse base-emitter figure at ss_cold (-0.055 V to -0.085 V), which pA of leakage sets.

| row | limit | worst, extracted | where |
|---|---|---|---|
| sef_hbt_vce | 1.5 V | 1.372 V | ff_hot, tail cascode with the clock path asleep |
| sef_hbt_vbe_reverse | 1.0 V | 0.111 V | ss_hot, hold switch in power-down with the clock held |
| sef_lv_mos_voltage | 1.32 V | 1.26 V | ff_hot, Vgs of the power-down switch |

The figures are from `signoff run signoff/tha.toml` (spec/values.csv). tests/test_soa.py compares the bench's track operating point at tt with the voltage plan, within 50 mV at every node of both sides, and its worst power-down stress with the plan's.

The table gives the largest collector-emitter voltage of each device class in each mode over the seven corners, and for the power-down switch its largest lv voltage, which is its Vgs while EN is high. The first cell's column is the same bench run on that cell's netlist with its VCH net taken out, on the schematic; the others are the bench on the present cell, on the schematic and from the sign-off run.

| device | mode | first cell, schematic | with cascodes, schematic | with cascodes, extracted |
|---|---|---|---|---|
| follower | track | 1.30 V (ss_cold) | 1.30 V (ss_cold) | 1.30 V (ss_cold) |
| follower | hold | 1.30 V (ss_cold) | 1.30 V (ss_cold) | 1.29 V (ss_cold) |
| follower | power-down | 0.54 V (ff_cold) | 0.54 V (ff_cold) | 0.54 V (ff_cold) |
| track switch | track | 1.06 V (ss_cold) | 1.06 V (ss_cold) | 1.06 V (ss_cold) |
| track switch | hold | 1.05 V (ss_cold) | 1.06 V (ss_cold) | 1.06 V (ss_cold) |
| track switch | power-down | 1.24 V (ff_hot) | 1.24 V (ff_hot) | 1.24 V (ff_hot) |
| hold switch | track | **1.97 V (ss_cold)** | 0.82 V (ss_hot) | 0.82 V (ss_hot) |
| hold switch | hold | 1.42 V (ff_cold) | 0.40 V (ss_hot) | 0.41 V (ss_hot) |
| hold switch | power-down | **1.67 V (ss_cold)** | 0.93 V (ss_hot) | 0.93 V (ss_hot) |
| hold cascode | track | none | 1.25 V (ff_cold) | 1.24 V (ff_cold) |
| hold cascode | hold | none | 1.11 V (ff_cold) | 1.13 V (ff_cold) |
| hold cascode | power-down | none | 1.06 V (ff_cold) | 1.06 V (ff_cold) |
| tail cascode | track | 0.73 V (ff_hot) | 0.73 V (ff_hot) | 0.73 V (ff_hot) |
| tail cascode | hold | 0.73 V (ff_hot) | 0.72 V (ff_hot) | 0.73 V (ff_hot) |
| tail cascode | power-down | 1.38 V (ff_hot) | 1.37 V (ff_hot) | 1.37 V (ff_hot) |
| tail | track | 0.72 V (ff_hot) | 0.72 V (ff_hot) | 0.72 V (ff_hot) |
| tail | hold | 0.72 V (ff_hot) | 0.72 V (ff_hot) | 0.72 V (ff_hot) |
| tail | power-down | 0.56 V (ff_hot) | 0.56 V (ff_hot) | 0.56 V (ff_hot) |
| power-down switch | track | 1.26 V (ff_hot) | 1.26 V (ff_hot) | 1.26 V (ff_hot) |
| power-down switch | hold | 1.26 V (ff_hot) | 1.26 V (ff_hot) | 1.26 V (ff_hot) |
| power-down switch | power-down | 0.76 V (ff_hot) | 0.76 V (ff_hot) | 0.76 V (ff_hot) |

The least collector-emitter voltage of a conducting device in hold is Q_H's, 0.32 V at ff_cold on the schematic, just over the voltage plan's 0.3 V rule, and Q_K keeps at least 0.77 V (ss_hot). The tail and its cascode keep 0.37 V at ss_cold in track.

The planted fault tests/faults/hold_cascode_shorted.patch shorts each hold cascode from collector to emitter, in the template and in the layout generator, which puts the hold switch's collector back on B. In the sign-off run it gave 1.644 to 1.968 V over the seven corners, so sef_hbt_vce catches it.

## Hold-mode feedthrough

The bench benches/sef.sp holds one copy of the cell in track and one in hold, drives each input through R_L from the SPA's track level, and prints the hold gain at 4 GHz relative to the track gain at 100 MHz as sef.feedthrough_db. The held nodes would float at DC, so they are held at the track level through 10 Mohm, from a low-pass copy that carries no signal.

A hand calculation gives the feedthrough as |C_be - C_FF| over the total held-node capacitance. Without C_FF it is C_be / (C_H + C_be), -26.4 dB at the hold point, against -26.6 dB simulated. With C_FF on the wrong polarity it is (C_be + C_FF) / (C_H + C_be + C_FF), -20.8 dB, against -21.1 dB simulated. The small difference is the track switch's collector capacitance, which the hand figure leaves out. tests/test_feedforward.py repeats both comparisons within 1 dB.

The schematic figures come from `signoff sim signoff/tha.toml sef --corner NAME --schematic`, the extracted ones from the same command without --schematic, on the layout of this sizing with the hold-switch cascodes, with Magic's RC extraction. The limit is -30 dB.

| corner | hand (dB) | schematic (dB) | extracted (dB) |
|---|---|---|---|
| tt | -80.1 | -60.8 | -57.8 |
| ss_hot | -51.4 | -49.1 | -48.9 |
| ss_cold | -51.0 | -51.2 | -50.1 |
| ff_hot | -49.8 | -50.5 | -55.1 |
| ff_cold | -50.1 | -51.5 | -57.5 |
| skew_cap_low | -37.8 | -37.9 | -38.7 |
| skew_cap_high | -39.5 | -39.9 | -42.0 |

The hand column is the residual |C_be - C_FF| at each corner's hold point from doc/hand_point.md; at tt C_FF was sized to cancel C_be, so only the simulation sees what is left. The skew corners set the margin, since C_FF and C_be move apart there. About 0.4 fF of coupling between H and B remains inside the npn13G2 PCell, between the emitter strip and the base bar, and the schematic does not have it. It moves the balance towards skew_cap_low, so a slightly larger C_FF would even out the two skew corners.

The hold cascodes changed the extracted feedthrough little: skew_cap_low moved from -38.4 to -38.7 dB and skew_cap_high from -42.4 to -42.0 dB against the first cell's layout. Q_K's collector now loads B with the capacitance that Q_H's collector had, since both have Nx = 1, and Q_H's collector moved to K. `pantas hand`, which counts that capacitance on B, left C_FF at 1.775 um.

The planted fault tests/faults/feedforward_same_polarity.patch wires each C_FF to its own side's input, in the template and in the layout generator. In the same sign-off run it gave -22.7 to -20.9 dB over the seven corners, so the row catches it.

## Layout

The layout is drawn by pantas/layout/sef.py with the kit's SG13_dev PCells from the same sizing file, into build/gds/tha_sef.gds (`make layout`). It measures 157.5 um by 57.0 um, 8984 um2.

Each side has two columns, the principal branch next to the capacitor array and the stabilisation branch outside it. A column stacks, from VCC down, the follower with R_H beside it, the switch row, the cascode, the tail, R_E and the power-down switch, with the clock and bias lines running across under each row. The switch row holds, from the outside in, the hold switch's cascode Q_K (Q_L in the stabilisation branch), the hold switch and the track switch. Q_K's collector rises to the base line of the follower, which the hold switch's collector did before, and node K runs on Metal3 from Q_K's emitter along the emitter row and up onto the hold switch's collector, one switch pitch (6.7 um) across and clear of B. VCH runs on Metal2 under CKN. Q_K keeps the column outside the follower's guard ring but widens it from 15.7 um to 22.4 um, and the cell from 130.7 um to 157.5 um. Side N is the mirror image of side P, except at four places where the two sides' wires must cross: the C_H links at the array's centre corner, the C_H2 top-plate links above the first core row, the C_H2 bottom-plate runs (SP on Metal4, SN on Metal3, of equal length), and the input lines, which cross the centre at different heights (INN has 4.5 um more wire).

C_H and C_H2 of both sides share one array of 6 by 6 MIM units at 9 um pitch. The 4 by 4 core holds each capacitor once in every row and column (rows ACBD, CADB, BDAC, DBCA with A = CHP, B = CJP, C = CJN, D = CHN), and the outer ring holds dummy units with both plates on GND, which LVS drops.

The hold node leaves the follower's emitter straight up on TopMetal1 and runs to the array on TopMetal2, so it does not pass over the follower's base wiring. An earlier route over the base wiring added 1.35 fF from H to B and gave -34.5 dB at skew_cap_low. Each follower has its own closed ptap ring with contacts and Metal1 all round, joined to GND by metal. The project's own check (`make guard`, pantas/layout/guard_ring.py) passes only if every follower lies inside a ring that is closed, has Cont at least every 2 um and closed Metal1 over it, and reaches a GND label through metal. The kit's HBT PCell draws an uncontacted ring of its own, which alone does not pass.

| port | metal |
|---|---|
| INP, INN | Metal3 |
| HP, HN | TopMetal2 |
| CKP, CKN, VCH, VCB, VTB, EN, VCC | Metal2 |
| GND | Metal1 |

Sign-off (`signoff run signoff/tha.toml`) passes DRC (kit KLayout deck, 14 s), LVS (Magic and netgen, 2 s) and extraction (324 fF of wiring, 4 s) for this cell.

## Run time after extraction

The sampled transient benches/sef_tran.sp (4 ns at 1 ps steps, 8 GS/s clock, 1.0625 GHz input) took 2.27 s of CPU on the schematic and 8.43 s on the RC-extracted netlist, the least of three runs of each on one thread. The ratio of 3.7 is above the factor of 3 on which the CI budget of the full THA's transients rests, so their short forms must be cut further than planned.

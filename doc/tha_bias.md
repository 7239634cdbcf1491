# Reference and power-down cell (tha_bias)

The bias cell sets every base line of the THA in operation and holds each at its power-down level while the block sleeps. In operation an EN-switched emitter follower drives each line from a level that a reference on a switched rail sets. In power-down the rail is open, the followers' bases fall under their lines, and a keep-alive divider of rppd under 1 uA holds the lines. The cell also makes ENB, EN's complement on VDD, and END, EN delayed by about 0.35 ns for the output stage's tails.

The netlist cells/tha_bias.spice is rendered from pantas/templates/tha_bias.spice.j2 and sizing/tha.toml through pantas/cells/bias.py, which computes every resistor from the voltage plan's laws at tt with the device facts, and the layout is drawn by pantas/layout/bias.py.

## Design

**Rail.** Two sg13_lv_pmos in series (XMP1, XMP2) connect the cell's operating supply VR to VCC. Each pmos sits in its own n-well, tied to its source. XMP1's gate G1 hangs from VCC on a resistor and is pulled down by an npn sink on VDD through cascodes on VOT and VKH, and a diode with a resistor from VCC holds its drive between 0.9 and 1.1 V over the corners. The sink takes its base from VDD rather than from a line, so the rail opens before any line is up, and no operating point has the cell off with EN high. XMP2's gate sits on its own keep-alive tap PG at 0.66 VCC, with a 2 pF MIM against the rail's step at wake. Asleep, XMP1's gate is at VCC, the node M between the two rises until XMP2 passes XMP1's off-current; at ss_cold and ff_cold, where leakage alone sets M, XMP1 has more than the lv devices' 1.32 V from drain to source (tha:spec:lv_mos_voltage). An nmos held off (XMB), as wide as one pmos, sinks that off-current at the hot fast corner, where it reaches microamps and would otherwise lift the rail's keep-alive tap and the lines under it. In operation XMB has the whole rail across drain-source and drain-gate, beyond the 1.32 V of the lv devices.

**Reference.** A Widlar core on VR (Q1, Q2 with four emitters, Q3 under a cascode) makes G = Vbe + (R2 / R3) ΔVbe over the shunt's ground SH. A divider from G, its foot on a switch at the tails' current density, gives VF, and two diodes fed from VR on a 72 kohm resistor at 20 uA stand on VF. Their top D is the base of the five tail-line followers. Each tail line is then VF plus one diode less its follower's Vbe, which is the voltage plan's tail law (a replica at 0.2 mA per emitter over its rppd and switch) when R2 / R3 and the divider are chosen for it. pantas/cells/bias.py fits R2 / R3 on a scan and the divider ratio at tt so that the equations follow the law at all seven corners; the netlist's header line gives the largest error of the equations. The equations count the divider's switch, near a kilohm, in series with the lower resistor, because the stack's current flows through it too, and take every switch's resistance at its own drop. They still set the tail line 5.2 mV under the bench at tt, which the fit adds back (`LINE_TRIM_V`, from the bias bench on the schematic at tt).

Q1 and R3 return to ground through a switch of their own (XMK), and the shunt and the strings' feet through XMC. The core feeds R1 from G, so it has a loop gain of about 0.6, and a millivolt between Q1's emitter and R3's foot moves G by some 35 mV. With one switch for all of them, the extracted layout put the 0.2 mA of the shunt and strings between the two and raised every tail by about 12% at tt. The core's switches close with EN and open about 10 ns after it falls, so that the core drains the rail, which would otherwise hold the followers' bases up.

**Cascode lines.** VKH, VKC, VCB and VCO come from strings on VR: a resistor, a diode under the follower's base, a resistor, and one or two more diodes at the foot. With n diodes under a tap at the ratio r of VCC, the line holds (n (1 - r) - 1) Vbe, so n near 1 / (1 - r) keeps it flat in temperature; VKH, at 0.63 VCC, has three. The strings and the tail stack carry 20 uA, so that they settle within 7 ns of EN rising after extraction. VKH's string carries 0.1 mA, and its resistors are set for the middle of the corners with its follower's real current, which includes the base current of every tail on the lines whose followers hang from VKH (0.19 to 0.31 mA over the corners against the 0.18 mA of the sinks alone). Each follower's sink hangs from a collector resistor that keeps it under 1.5 V.

**VCH and VOT** are diode-connected followers from VCC (Nx = 4 at 50 uA, Nx = 8 at 20 uA) with cascoded sinks. Asleep, both rise to a leakage Vbe under VCC.

**Keep-alive divider.** 0.8 uA at tt through rppd 0.5 um wide, in 50 um segments, from VCC to GND with taps at PG, VKH, VKC, VCB, VCO, VR and TS (the tail lines' sleep level, 0.3313 VCC). The cascode lines sit on their taps; each tail line reaches TS through 20 kohm. Every tap's ratio is the voltage plan's sleep level.

## Sizing

Resistors are rppd at the typical corner, 2 um wide in the core and its divider for matching and 0.5 um wide elsewhere. The hand budget of the cell's own current in operation is 0.76 mA at tt (`operating_ma` in pantas/cells/bias.py), which the hand point's core power counts.

| part | devices | size |
|---|---|---|
| rail | XMP1, XMP2 (sg13_lv_pmos), XMB (sg13_lv_nmos, off) | 130 um / 0.13 um, 26 fingers each |
| rail gate | R_G from VCC, clamp resistor, sink emitter resistor, EN switch | 10.0, 4.0, 2.31 kohm, 2.5 um, 0.1 mA at the coldest corner |
| PG hold | XCPG (cap_cmim) | 2.0 pF |
| core | Q1, Q3 Nx = 1, Q2 Nx = 4, shunt cascode Nx = 1 | 0.02, 0.02 and 0.1 mA |
| core resistors | R1, R2, R3, pull-up | 25.4, 23.2, 1.85, 8.44 kohm (R2 / R3 = 12.5) |
| divider | cascode drop, upper, lower resistors, switch | 0.64, 9.66, 2.24 kohm (ratio 0.1785), 0.835 um, 0.1 mA |
| core switches, slow-off gate | XMC (shunt and strings), XMK (Q1 and R3), XMPS, XRQS, XCGS | 5 um, 2.5 um, 2 um, 100 kohm, 100 fF |
| tail stack | stack resistor, two diodes Nx = 1 | 71.7 kohm, 0.02 mA |
| tail lines | follower Nx = 1, sink Nx = 1 on VTI, sink resistor, switch, isolation to TS | 15.9 kohm, 0.5 um, 20 kohm, 0.02 mA |
| VKH string | upper, lower resistors, 3 diodes, follower Nx = 4, collector resistor | 4.3, 4.5, 20.0 kohm, 0.1 mA in the string |
| VKC, VCB, VCO strings | upper, lower resistors, 2 diodes, follower Nx = 1, collector resistor | 42.6 to 47.9, 39.8 to 45.1, 25.0 kohm, 0.02 mA |
| VCH, VOT | diode follower Nx = 4 and Nx = 8, cascoded sinks | 6.13 and 15.9 kohm sink resistors |
| keep-alive divider | rppd in 50 um segments | 4.13 Mohm in total, 0.8 uA at tt |
| EN inverter, END delay | pmos 2 um, nmos 1 um, RC | 10 kohm, 51 fF |

## Ports

| port | direction | level in operation | level in power-down | function |
|---|---|---|---|---|
| VTS, VTB, VTO, VTK | output | the tail law, 1.09 V at tt | 0.3313 VCC | tail lines of the SPA, the SEF, the output stage and the clock path |
| VCB, VCO, VKC | output | 0.4938, 0.475, 0.5104 VCC | the same | cascode lines of the SEF, the output stage and CML delay, and CML1 and CML2 |
| VKH | output | 0.63 VCC | the same | high cascode line; the rail's lower pmos takes its gate above it |
| VCH | output | VCC less a Vbe at 12.5 uA per emitter | VCC less a leakage Vbe | the SEF's hold-switch cascodes |
| VOT | output | VCC less a Vbe at 2.5 uA per emitter | VCC less a leakage Vbe | the output pair's top cascodes |
| EN | input | 1.2 V | 0 V | enable, 1.2 V CMOS |
| END | output | EN, 0.35 ns later | | the output stage's tail switches |
| ENB | output | 0 V | VDD | EN's complement |
| VDD | supply | 1.2 V | | the inverter and the rail's gate sink |
| VCC, GND | supply | 3.3 V, 0 V | | |

## Bench

benches/bias.sp (rendered from pantas/templates/bias.sp.j2) holds the cell with supplies of its own and loads every line with the tails of the cells it feeds, as the sizing point has them: the SPA's main and auxiliary tails on VTS, the SEF's tails under their cascodes on VTB and VCB, the SEF's hold-switch cascodes on VCH in hold, the clock path's seven tails under their cascodes on VTK, VKC, VCO and VKH, and the output stage's pair and follower tails, with the pair's top cascodes, on VTO, VCO, VKH and VOT, switched by END. The stand-ins' collectors sit on fixed levels near the cells' (1.6, 2.2 and 3.0 V); on VCC they would be past breakdown and their base currents would turn round. The plan's laws are beside them: the tail replica of the other benches (a B source that follows rppd's sheet), the diode references of VCH and VOT, and fractions of VCC.

- operation: the largest difference of any line from its law (row review_s4_loaded_lines), the cell's own largest collector-emitter voltage, and a replica tail on VTS against the same tail on the law (row bias_reference) and against its typical design of 0.2 mA (stretch row bias_reference_spread);
- power-down: the largest difference of any line from its sleep level (row bias_sleep_lines), the cell's current from VCC and VDD (row bias_sleep_current), and its own largest collector-emitter voltage again (row bias_hbt_vce takes the larger);
- a transient from power-down: EN rises at 2 ns with 1 ns edges, stays high 120 ns and falls. The settling time is the last moment any line is more than 5 mV from its level 10 ns before EN falls (row review_s4_settling). The 100 ns after EN falls give the cell's own largest collector-emitter voltage and the largest rise of any line over its operating level; both are printed, and the specification's row hbt_vce_sleep_entry waits for the whole block.

EN's edges are 1 ns long: with 0.1 to 0.5 ns edges the transient stalled in the hot corners at the edge (ngspice's time step shrank to nothing at the inverter's output and at the rail's clamp diode). EN is drawn as a piecewise-linear source with a breakpoint every 0.1 ns along both edges and for 5 ns after the rise, which holds ngspice to short steps while the rail pmos turns on. The bench integrates with Gear's method, because the trapezoidal rule stalled at ss_hot 0.13 ns after the rise even with those breakpoints; at tt the two methods agree within 0.01 ns of settling and 1 mV of line rise. tests/test_benches.py compares the bench's sleep current at tt with the keep-alive divider's current, VCC over its resistance.

## Results

Each cell gives the schematic figure and then the extracted one, from `signoff sim signoff/tha.toml bias --schematic --corner C` and `signoff sim signoff/tha.toml bias --corner C` on the committed sizing (runs of 2026-12-20). Rows: review_s4_loaded_lines and bias_sleep_lines at most 50 mV, review_s4_settling at most 10 ns, bias_sleep_current at most 2.8 uA, bias_hbt_vce at most 1.5 V, bias_reference within 10%, and the stretch row bias_reference_spread within 10%.

| corner | lines in operation (mV) | lines asleep (mV) | settling (ns) | sleep current (uA) | largest Vce (V) | tail against the law (%) | tail against 0.2 mA (%) | line rise after EN falls (mV) | Vce after EN falls (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.0 / 10.6 | 1.7 / 1.7 | 4.7 / 5.0 | 0.82 / 0.81 | 1.266 / 1.274 | +1.0 / +3.1 | +1.1 / +3.3 | 509 / 408 | 1.386 / 1.285 |
| ss_hot | 38.3 / 32.9 | 1.3 / 1.3 | 4.8 / 5.4 | 0.74 / 0.74 | 1.241 / 1.249 | -7.4 / -6.0 | -15.7 / -14.4 | 584 / 489 | 1.328 / 1.249 |
| ss_cold | 34.1 / 27.1 | 0.1 / 0.2 | 5.3 / 6.4 | 0.71 / 0.71 | 1.173 / 1.173 | -1.8 / +0.1 | -10.6 / -8.9 | 406 / 334 | 1.345 / 1.359 |
| ff_hot | 28.1 / 38.6 | 20.2 / 20.1 | 4.8 / 4.9 | 2.45 / 2.45 | 1.379 / 1.389 | +3.6 / +5.7 | +15.4 / +17.7 | 635 / 503 | 1.463 / 1.389 |
| ff_cold | 20.6 / 28.5 | 0.1 / 0.1 | 3.9 / 4.3 | 0.95 / 0.95 | 1.307 / 1.316 | +6.3 / +9.2 | +18.0 / +21.2 | 452 / 352 | 1.453 / 1.351 |
| skew_cap_low | 8.9 / 13.9 | 1.7 / 1.8 | 4.3 / 4.8 | 0.82 / 0.81 | 1.265 / 1.274 | -0.5 / +1.6 | -0.5 / +1.6 | 512 / 416 | 1.385 / 1.290 |
| skew_cap_high | 13.5 / 13.9 | 1.7 / 1.7 | 4.9 / 5.2 | 0.82 / 0.81 | 1.267 / 1.275 | +2.0 / +4.2 | +2.2 / +4.4 | 499 / 395 | 1.386 / 1.281 |

Every binding row holds at every corner after extraction. The tail lines follow the law within -6.0% (ss_hot) and +9.2% (ff_cold) after extraction, where the wiring lifts the core's grounds by a few millivolts and the tails by about 2%. Against their typical current of 0.2 mA the tails move from -14.4% to +21.2%, so the stretch row is missed: the law itself moves by -9.1% and +11.1% with rppd's sheet, and the equations leave up to 20 mV more at the hot corners. The worst line in operation is VKH, 39 mV low at ff_hot, where its follower carries the base current of every tail. Asleep, the lines sit on their taps within 20 mV (ff_hot, where the sinks' off-current loads the divider) and the cell draws 2.45 uA at ff_hot. In the 100 ns after EN falls the tail lines rise by up to 0.50 V over their operating level after extraction (0.63 V on the schematic, ff_hot) before they settle on their tap, and the cell's own npn13G2 keep under 1.39 V with the bench's stand-in loads. With the SEF's hold cascodes on VCH instead, XQKVCH exceeds 1.5 V asleep at ss_cold and ff_cold (tha:spec:hbt_vce), and CML1's tail cascode in tha_clock already exceeds 1.5 V after EN falls at ff_hot (tha:spec:hbt_vce_sleep_entry).

## Layout

pantas/layout/bias.py draws the cell in 316.3 um by 135.4 um, in columns between the GND rail at the bottom and the VCC rail at the top. From the left: the EN inverter with the slow-off pmos XMPS in one n-well and the END delay with its MIM, the five tail followers with their sinks and isolation resistors, the Widlar core with its divider, its two switches (XMK under Q1 for Q1 and R3, XMC for the shunt and the strings' feet), the slow-off resistor and MIM, the four cascode strings (VKH's sink with its cascode right under its collector resistor), and the VCH and VOT followers. The keep-alive divider fills the right part as rows of 0.5 um rppd under the rail pmos, with the bleeder, and PG's 2 pF MIM. Each column's devices sit in the same bands: switches over the EN and GS lines, sinks and their resistors, npn, and the upper resistors, with horizontal line channels between bands. Ports are TopMetal1 pins stepped along the left edge on their lines. R3's foot reaches S's own line beside Q1's emitter, and the supply pins and XMP2's drain stack several cuts to carry the cell's current.

The cell is clean in DRC and LVS (292 devices) and extracts 2209 fF of wiring capacitance (`signoff run signoff/tha.toml --only drc,lvs,pex` on the committed sizing). Magic extracts no resistance in the wires to an npn13G2, so the lines' wiring resistance is only partly in the extracted netlist.

# Clock path (tha_clock)

The clock path turns the 8 GHz sampling clock at the pins into the two clocks the THA's switches need: the SEF clock for the switched emitter follower and the SPA clock for the switched preamplifier's quad. The pins drive the first CML pair (CML1) directly, without an input follower, so that its emitters stay near 1.4 V at the low end of the clock's common-mode range and a cascoded tail fits under them (design review T1). Followers F1 carry CML1's loads down to CML2, whose loads sit near VCC behind cascodes on VQH. Followers F2 give the SEF clock, high at VCC - 1.1 V with a 0.4 V swing, the levels at which tha_sef is characterised. The SEF clock also drives a small delay stage (CMLd), whose loads carry two MIM capacitors, and CMLd drives CML3, whose loads on the common node VQH are the SPA clock, high at VCC - 0.3 V with a 0.3 V swing. The SPA clock therefore follows the SEF clock by the delays of two stages, so the SEF is in hold before the SPA goes silent at every corner.

Every tail is an npn13G2 on the tail line VTK with its emitter resistor and an EN-switched sg13_lv_nmos, under a cascode. CML1's and CML2's cascodes sit on VKC, the followers' and CML3's on VKH, which is higher because CML3's inputs sleep at VCC, and the delay stage's on VCO. The clock may keep running while EN is low: the tails are then open and the cascodes hold every tail below 1.5 V, but CML1's tail cascode XQK1 exceeds 1.5 V at ff_hot and ff_cold with a 1.0 Vpp clock at VCC - 0.5 V, the top of the common-mode range.

The netlist cells/tha_clock.spice is rendered from pantas/templates/tha_clock.spice.j2 and sizing/tha.toml through pantas/cells/clock.py, and the layout is drawn by pantas/layout/clock.py. The voltage plan checks each stage's stack (pantas/equations/voltage_plan.py, "clock CML1" to "clock CML3", "clock CML delay", "clock follower F1" and "F2"), and the hand point gives the least and greatest lead of the SEF clock (doc/hand_point.md, "Clock").

## Ports

| port | direction | level | function |
|---|---|---|---|
| CLKP, CLKN | input | common mode VCC - 0.8 V to VCC - 0.5 V, 0.4 to 1.0 Vpp differential, DC coupled | sampling clock; CLKP high means track |
| SCKP, SCKN | output | high VCC - 1.1 V, 0.4 V swing at DC; VCC - 0.7 V asleep | SEF clock, to tha_sef's CKP and CKN |
| QCKP, QCKN | output | high VCC - 0.3 V, 0.3 V swing at DC; VCC asleep | SPA clock, to tha_spa's CKP and CKN |
| VQH | output | VCC - 0.3 V | CML3's common node: the SPA clock's high level, to tha_spa's VQC |
| VTK | input | tail line, about 1.1 V at tt | bases of every tail |
| VKC, VKH, VCO | input | 0.51, 0.63 and 0.475 of VCC | cascode lines of the tails |
| EN | input | 1.2 V CMOS | high: active |
| VCC, GND | supply | 3.3 V, 0 V | |

## Sizing

| stage | tail (mA) | pair Nx | loads (ohm) | common resistor (ohm) | tail Nx, resistor, switch |
|---|---|---|---|---|---|
| CML1 | 0.8 | 2 | 500 | 187.5 | 4, 260.9 ohm, 7.5 um |
| F1, each | 0.3 | 2 | collector 500 | | 2, 697 ohm, 2.5 um |
| CML2 | 0.8 | 2, output cascodes Nx = 1 | 500 | 330.5 | 4, 260.9 ohm, 7.5 um |
| F2, each | 0.8 | 2 | collector 330.5 | | 2, 230.4 ohm, 7.5 um |
| CMLd | 0.3 | 1 | 1000, 10 fF MIM each side | 2333.3 | 1, 621.3 ohm, 2.5 um |
| CML3 | 1.0 | 2, output cascodes Nx = 1 | 300 | 300 | 4, 205.6 ohm, 10 um |

The hand point computes the SEF's and the SPA's switching times from their clock lines' loads and the least lead (half of both), 20.4 ps at tt, and the greatest (the 62.5 ps hold phase less the same), 42.1 ps, and it chooses 31.3 ps. Its RC model gives the delay stage and CML3 44.8 ps without capacitors, so the capacitors stay at their 10 fF least; the bench below measures the real lead. The path draws 5.0 mA at tt in the hand point.

## Bench

benches/clock.sp (rendered from pantas/templates/clock.sp.j2) drives the cell at 8 GHz with a 0.4 Vpp differential sine at each corner's clock_cm_below_vcc, with tha_sef and tha_spa as the loads of its outputs, and measures over eight periods after four:

- the lead of the SEF clock's zero crossing over the SPA clock's at each track-to-hold edge (least over seven edges);
- the lead margin: from the SEF clock's pair done switching into hold to the SPA clock's quad starting to leave track, and the hold margin: from the quad done switching to the SEF clock starting to leave hold. A pair counts as switched once its clock is V_T ln 99 at 125 C (0.158 V) past the crossing, so both margins are taken at the hottest window at every corner;
- the swing (high less low) of SCKP and QCKP, the SEF clock's high level and the path's current;
- CML1's least collector-emitter voltage over the record;
- CML1's tail current at both ends of the common-mode range, and CML1's largest collector-emitter voltage asleep with the clock static each way at VCC - 0.5 V and 1.0 Vpp (design review S5).

The clock rows of signoff/tha.toml judge these figures at seven corners after extraction. The swings are held to what the loads need: the SEF's track switch must carry no more than the droop budget's 2.4 uA of its tail in hold (V_T ln 500 at 125 C, 0.213 V), and the SPA's quad must steer 99% of its current (0.158 V).

tests/test_benches.py runs the bench on a stand-in cell whose clocks are sines with a known lag, and compares every figure with its hand value.

## Results

Each cell gives the schematic figure and then the extracted one, from `signoff sim signoff/tha.toml clock --schematic --corner C` and `signoff sim signoff/tha.toml clock --corner C` on the committed sizing (runs of 2026-12-20). Rows: clock_lead and clock_hold at least 0 ps, clock_sef_swing at least 0.22 V, clock_spa_swing at least 0.16 V, clock_cml1_headroom at least 0.3 V.

| corner | lead (ps) | lead margin (ps) | hold margin (ps) | SEF swing (V) | SPA swing (V) | current (mA) | CML1 headroom (V) |
|---|---|---|---|---|---|---|---|
| tt | 24.6 / 30.3 | 14.3 / 12.3 | 27.1 / 14.5 | 0.486 / 0.403 | 0.333 / 0.296 | 5.18 / 4.91 | 0.562 / 0.562 |
| ss_hot | 29.9 / 35.2 | 16.1 / 11.8 | 18.3 / 4.0 | 0.483 / 0.387 | 0.322 / 0.266 | 4.78 / 4.58 | 0.520 / 0.521 |
| ss_cold | 26.6 / 31.7 | 15.4 / 12.5 | 24.6 / 12.1 | 0.482 / 0.397 | 0.343 / 0.299 | 4.75 / 4.52 | 0.416 / 0.416 |
| ff_hot | 22.8 / 29.1 | 13.3 / 12.2 | 29.4 / 16.5 | 0.496 / 0.415 | 0.331 / 0.296 | 5.77 / 5.46 | 0.552 / 0.591 |
| ff_cold | 19.9 / 26.5 | 12.2 / 11.6 | 34.7 / 21.3 | 0.482 / 0.431 | 0.336 / 0.301 | 5.71 / 5.37 | 0.608 / 0.608 |
| skew_cap_low | 26.0 / 31.5 | 14.6 / 12.3 | 24.6 / 12.1 | 0.485 / 0.395 | 0.332 / 0.291 | 5.17 / 4.90 | 0.551 / 0.551 |
| skew_cap_high | 23.4 / 29.3 | 14.1 / 12.3 | 29.4 / 16.5 | 0.485 / 0.414 | 0.332 / 0.298 | 5.19 / 4.92 | 0.571 / 0.571 |

Every row holds at every corner after extraction. The wiring adds about 10 fF to each of the delay stage's loads, as much as each of its capacitors, so the lead grows by 5 to 7 ps; at ss_hot the SPA clock is then done switching only 4.0 ps before the SEF clock starts to leave hold. The SEF clock's swing exceeds its 0.4 V DC level on the schematic, where F2 rings, and falls to 0.39 to 0.43 V after extraction. The design review's S5 rows hold at every corner: CML1's tail current is the same within 0.01% at both ends of the common-mode range, and asleep CML1 keeps at most 1.446 V (ff_hot) with the clock static at the high end.

## Layout

pantas/layout/clock.py draws the cell in 128.6 um by 90.4 um: the six stages left to right in signal order, each mirrored about its own axis, with every tail, its resistor and its EN switch in one row over the GND rail. Three stages have P on the right, where their inputs arrive, so that every line between stages is straight and each P line as long as its N line; the extracted wiring capacitance of each pair of lines matches within 0.43 fF. The delay stage's common resistor, 40.8 um long at the block's least width of 4 um, lies across under VCC. Ports are labelled on their own lines on Metal2, VCC and GND on Metal1. The cell is clean in DRC and LVS (66 devices) and extracts 412 fF of wiring capacitance.

Design review findings
======================

This table follows each finding on the plan of the track-and-hold to the test or run that covers it. The first design review's findings R1 to R11 are covered by the hand equations and the hand point (doc/hand_point.md, written by ``pantas hand``) and by sign-off where a bench exists. The cases of the second review of the plan ("Cases from a second review of the plan") were each checked by the shortest simulation that shows them. A row whose covering bench is not built yet says so, and its item stands in signoff/pending.

The decks are in benches/review/. They run one ngspice process at one corner with the kit's models. The SEF cell is the real one (cells/tha_sef.spice), while the comparator's input stage, the output stage, the clock input stage and the bias lines are stand-ins sized from the plan, in benches/review/stand_ins.spice. Every figure below was printed by the deck named in its row.

First review
------------

The hand figures are from ``pantas hand`` on the committed device facts (doc/hand_point.md); the extracted figures are from ``signoff run signoff/tha.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and status
   * - R1
     - With every current off, follower emitters rise to a leakage Vbe below VCC and a plain tail under them sees 1.6 to 2.1 V.
     - high
     - Every current source under a follower or a pair is a tail HBT with a cascode, each cascode line at one level in both modes where one level serves. The voltage plan has a power-down column with each Vbe at the stack's leakage current, and an entry column with the lines still at their operating levels.
     - Hand voltage plan, every stack at every corner (tests/test_voltage_plan.py): worst power-down Vce 1.47 V (CML1's tail cascode, ff_hot) and 1.47 V at power-down entry (the SPA's main tail, ff_hot); output follower tail cascode 1.32 V, SEF tail cascode 1.36 V. The SEF cell's own soa bench gives 1.37 V at most after extraction (its tail cascode with the clock path asleep, ff_hot; rows sef_hbt_vce, sef_hbt_vbe_reverse and sef_lv_mos_voltage). The THA's soa bench is not built (tha:spec:hbt_vce in signoff/pending).
   * - R2
     - The hold-mode base drop I_SEF R_L of 0.18 V cannot cut Q_F off at the lowest sample.
     - high
     - Both branches' hold currents cross R_L, so the drop is I_SEF (2 R_L + R_H): 0.36 V before R_H. R_H is the least value that keeps Q_F under 0.24 uA at the lowest held sample at every corner, 60 ohm.
     - pantas/equations/follower.py with tests/test_follower.py; the hand point's R_H and Q_F hold current at every corner (0.29 uA at most, ss_hot). The droop and hd3 benches are not built (pantas:stretch:droop, tha:spec:hd3).
   * - R3
     - Two followers put the THA output near 0.93 V at ss_cold, with no room for the comparator's tail.
     - high
     - A cascoded, degenerated output pair with loads near VCC and one follower per side.
     - Hand output common mode at every corner: 1.93 V at ss_cold to 2.41 V at ff_hot, at least 0.28 V above what the comparator's input pair, tail and switch need. The comparator's benches are not built (comparator rows in signoff/pending).
   * - R4
     - The planned poles cascade to 8.4 to 11.2 GHz at ss_hot.
     - high
     - Each stage budgeted at ss_hot. Single RC poles misjudge followers, so the hand budget is a small-signal model of the whole track path; it agrees with ngspice AC runs of the output stage within 3% (tests/test_smallsignal.py, tests/test_budgets.py).
     - Hand figure 13.0 GHz at ss_hot (16.6 GHz at tt), with rppd capacitance and the stabilised SEF in the model (F3), above the 12 GHz row but under the 14.5 GHz kept for extraction; the SPA load is the slowest stage. Open as pantas:hand:track_bandwidth; the track bench is not built (tha:spec:track_bandwidth).
   * - R5
     - The wrong-polarity feedforward fault cannot fail the whole block's hold row.
     - high
     - The SEF cell has its own bench and row, sef_hold_feedthrough.
     - The [[fault]] feedforward_same_polarity fails spec:sef_hold_feedthrough in every sign-off run; the row holds at seven corners after extraction (-38.4 dB worst, skew_cap_low).
   * - R6
     - An additive auxiliary branch keeps HD3 within its row, so no sign-off row catches it.
     - high
     - A composition check on the SPA cell: the auxiliary branch must lower both a1 and a3.
     - ``pantas compose`` (``make compose``) fits the odd part of the SPA's DC transfer over +-0.3 V with and without the auxiliary tails. On the extracted cell at tt the auxiliary branch lowers |a1| by 1.04 dB and |a3| by 6.2 dB at a branch ratio of 16.0 (doc/tha_spa.md). The [[fault]] additive_auxiliary makes the branch additive in the template and the layout together, and the check fails on it (|a1| 0.944 to 1.048, |a3| 0.124 to 0.189 on the schematic); ``signoff run signoff/tha.toml`` caught it. With the fault the SPA's bench gives -46.8 dBc of HD3 at tt on the schematic (-68.8 dBc without it), inside the THA's -40 dBc row, so no row would catch it.
   * - R7
     - A dummy-junction feedforward capacitor conducts or breaks down.
     - medium
     - C_FF is a MIM equal to C_be at the hold point; the residual at the skew corners is reported.
     - Hand residual at every corner (-37.8 dB at skew_cap_low, -39.5 dB at skew_cap_high); extracted -38.4 and -42.4 dB in sef_hold_feedthrough.
   * - R8
     - With a fixed 2.3 V input the SPA's input pair has 0.41 V at the positive peak at ss_cold.
     - medium
     - Input common mode at VCC - 1.1 V, quad and cascode bases on the SPA clock's high level near VCC - 0.3 V.
     - Hand voltage plan: the SPA's input pairs keep at least 0.62 V in track at every corner (auxiliary pair, ss_hot) and 0.65 V at ss_cold. The row spa_pair_headroom (benches/spa.sp, the full-scale input at DC, every input-pair device) holds at least 0.6 V at seven corners after extraction: 0.633 V at ss_hot and 0.652 V at ss_cold. The THA's soa bench and its HD3 row are not built (tha:spec:hbt_vce, tha:spec:hd3).
   * - R9
     - The comparator's latch inputs reach 2.42 V in power-down.
     - high
     - The comparator's plan holds its latch inputs within the lv limits before it is built.
     - Not built (comparator rows in signoff/pending).
   * - R10
     - The SNR budget counted only kT/C.
     - medium
     - The budget is taken at the output with the SPA's noise and gain and the output stage's.
     - Hand SNR 44.1 dB at tt and 43.6 dB at ss_hot against the 50 dB stretch row: the SPA (0.73 mV), the output stage's resistors (0.64 mV) and tails (0.39 mV) and kT/C (0.34 mV). The noise bench is not built (pantas:stretch:snr).
   * - R11
     - The CI budget rested on schematic-speed transients.
     - medium
     - The first layout measured the extracted-to-schematic ratio (3.7), and the short forms are cut to fit.
     - The CI step times recorded in each issue's closing note. The SPA bench ran 4.2 times slower on its extracted netlist than on its schematic over its seven corners (2.8 to 6.0 at single corners, run side by side; doc/tha_spa.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 18 16

   * - case
     - failing case
     - simulated
     - fix, or the rule for the part
     - status
   * - S1
     - The sleeping THA lifts OUTP/OUTN to one leakage Vbe below VCC, so the comparator's tail, with its switch open, sees about 2 V.
     - case1_comparator_tail_sleep.sp, ff_hot: OUTP 3.107 V, pair emitters 2.748 V, tail emitter 0.579 V, tail Vce 2.17 V against 1.5 V. case1_comparator_tail_headroom.sp: with the THA awake the sleeping comparator's tail still sees 1.54 V. A cascode on the comparator's tail needs its base at 1.631 V or more in sleep at ff_hot, but between 1.544 and 1.553 V in operation at ss_cold, so one fixed level does not serve.
     - The THA's port table must give the power-down level of OUTP/OUTN, and the comparator's soa and wake benches must start from it. The comparator's tail needs a cascode with a sleep-only base level, or the outputs a clamp.
     - holds; comparator not built, listed in signoff/pending
   * - S2
     - The comparator's decisions bench holds each level for a full 125 ps period, while behind the THA the level is held for 62.5 ps after the input has moved, and the strobe is not tied to the hold phase.
     - case2_preamp_behind_tha.sp, ideal sampler and a first-order 25 ps preamplifier, 2 GHz full-scale input held at +3.97 mV: lag 74.9 mV at the hold edge, -2.2 mV at the end of hold, so the decision is wrong (error -6.17 mV). The plan's own bench gives an error of -0.054 mV and passes. With 20 ps the end-of-hold output is +1.27 mV, with 15 ps +3.24 mV.
     - The strobe instant is given against CLKP, at the end of hold. The decisions bench is driven by the THA's waveform (full-scale movement in track, then +-4 mV for the hold phase only), and the preamplifier's time constant is sized to 20 ps or less with offset margin.
     - holds; comparator not built, listed in signoff/pending
   * - S3
     - The output pair's tail is not cascoded, and its bases (the hold nodes) rise in power-down.
     - case3_output_tail_sleep.sp, ff_hot, sleeping SEF cell: H 3.08 V, tail Vce 1.89 V against 1.5 V. case3_output_tail_headroom.sp, ss_cold: 0.52 V of room between the tail's collector and emitter, against 0.8 V for a cascode and a tail. With a split tail, one cascode per half and R_D between the emitters, sleep is safe with the cascode base at 1.43 V or more, but at ss_cold the best split is 0.37 V each at rest and 0.32 V each at the negative peak.
     - The output stage must be redesigned, not resized: the split tail with cascodes fixes power-down but not the ss_cold headroom, and keeping the top cascode makes four HBTs in series. The stack is recomputed at ss_cold and in power-down before its layout.
     - holds; output stage not built, listed in signoff/pending
   * - S4
     - A keep-alive divider under 1 uA cannot supply the cascode base currents when EN rises.
     - case4_keep_alive_divider.sp, ss_cold, SEF cell and two output followers on the lines: 8.1 uA of base current. With the divider alone the lines fall from 1.835/1.650 V to 1.09/0.91 V and the block draws 2.48 mA against 8.66 mA with ideal lines; it stays more than 10% short from 73 ns after EN. With emitter followers switched by EN on divider taps the lines settle within 5 mV in 10.5 ns, with a 0.46/0.42 V step between modes.
     - The bias cell gets a low-impedance buffer for each base line, switched by EN, and keeps the divider for sleep alone; the buffer's start-up and the step between modes are budgeted within the 20 ns wake-up. The SEF cell's VCB and VTB ports are driven from that buffer in active mode. Sleep current at ff_hot and the buffers' own stress are still to be shown.
     - holds. tha_bias drives each line from an EN-switched follower and keeps the divider for power-down alone. Its bench (benches/bias.sp) loads every line with the tails of the cells it feeds; row review_s4_loaded_lines holds every line within 50 mV of the voltage plan's law (38.6 mV at most, ff_hot, after extraction, where VKH's follower carries the base current of every tail), and row review_s4_settling has every line within 5 mV of its final level 6.4 ns at most (ss_cold, after extraction) after EN rises, against 10 ns.
   * - S5
     - The clock inputs have no common mode in the port table, and the two allowed sources imply different ones.
     - case5_clock_common_mode_cold.sp, ss_cold: a sine biased like the input (VCC - 1.1 V) leaves the first CML pair's emitters 0.053 V above its tail's emitter, and its current falls by 24%. case5_clock_common_mode_hot.sp, ff_hot: a CML source at VCC - 0.25 V puts 1.72 V on the first CML stage's plain tail in operation, and 2.08 V if the clock runs while the path sleeps. With plain tails the range that works is VCC - 1.01 V to VCC - 0.47 V, or to VCC - 0.84 V if the clock may run during sleep.
     - The port table gives the clock common mode against VCC and the coupling. The clock input stage is designed for that range at ss_cold and ff_hot, with cascoded tails where it sees VCC in sleep, and the sample and wake benches run at both ends of the range. The AC-coupled case was not simulated.
     - holds, and the CML source fails too. The clock is DC coupled at VCC - 0.8 V to VCC - 0.5 V (clock_cm_below_vcc at every corner) and may run asleep. tha_clock's pins drive CML1 directly and every tail it has is cascoded. Row review_s5_clock_range holds CML1's tail current at the two ends of the range within 5% of each other (within 0.01% at every corner after extraction), and row review_s5_clock_asleep holds CML1 asleep under 1.5 V with the clock static each way at the high end and 1.0 Vpp (1.446 V at most, ff_hot, after extraction).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by, and status
   * - T1
     - At the low end of the clock range an input follower leaves the first CML pair's emitters 0.49 V above GND at ss_cold, under a cascoded tail's 0.85 V.
     - high
     - The pins drive CML1 directly; its tail has a cascode on VKC.
     - Row clock_cml1_headroom (benches/clock.sp): CML1's pair, tail cascode and tail keep at least 0.3 V over the 8 GHz record at each corner's common mode; least 0.416 V at ss_cold after extraction (0.416 V on the schematic). The hand voltage plan's CML1 stack gives 0.43 V at ss_cold.
   * - T2
     - A 20 ps preamplifier has no margin behind the THA's output poles and a skewed strobe.
     - high
     - The comparator copies the SEF clock path; its preamplifier is held to 15 ps.
     - Comparator not built, listed in signoff/pending.
   * - T3
     - The line followers have no safe off state, and a line climbs to its sleep level too slowly.
     - high
     - Each follower's base hangs from tha_bias's rail, which two pmos open in power-down; the rail then falls to its keep-alive level (0.37 VCC), under every tail line's sleep level plus 0.3 V and within 1.0 V of the cascode lines, so every follower is off and unstressed. The core's switches open about 10 ns after EN falls, so that the core drains the rail; left charged, the rail held the followers' bases up and lifted the tail lines to 2.25 V at tt. Lines whose sleep level sits above their operating level (the tail lines at the fast corners) are lifted by their followers within nanoseconds of EN falling, so no separate fast path is built.
     - benches/bias.sp: row bias_sleep_lines holds every line on the keep-alive divider within 50 mV of the plan's sleep level (20.1 mV at most, ff_hot, after extraction); row bias_hbt_vce holds the cell's own npn13G2 under 1.5 V in both modes with the bench's stand-in loads (1.39 V at most, ff_hot, after extraction). The 100 ns after EN falls are printed: the cell's own collector-emitter peak (1.36 V at most after extraction, 1.46 V on the schematic) and the largest rise of a line over its operating level (0.50 V after extraction and 0.63 V on the schematic, ff_hot; signoff/pending, pantas:bias:entry_tail_rise). The built cells already miss rows hbt_vce_sleep_entry and hbt_vce_wake, whose benches wait for the whole block (signoff/pending).
   * - T4
     - Split tails turn their noise and mismatch into a differential signal.
     - medium
     - The split tails are in Pantas's noise and offset equations.
     - Hand figures in doc/hand_point.md; the output stage and the noise bench are not built (signoff/pending).

Simulation check of the revised plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by, and status
   * - F1
     - The hold switch is off in track with its collector on B and its emitter on S, so it sees B - S, over 1.5 V at every corner, and so does its copy in the stabilisation branch.
     - high
     - Each hold switch reaches B through its own cascode (Q_K, Q_L, npn13G2 Nx = 1) whose base is the new port VCH, a Vbe at 12.5 uA per emitter below VCC from a diode-connected follower of Nx = 4 at 50 uA. The voltage plan takes K from the hold switch's off current in track and from I_SEF in hold. The layout has the cascodes in each branch's switch row, mirrored, outside the followers' guard rings.
     - The SEF cell's soa bench (benches/sef_soa.sp, rows sef_hbt_vce, sef_hbt_vbe_reverse, sef_lv_mos_voltage), seven corners, extracted: hold switch 0.82 V in track and 0.93 V in power-down at most, against 1.97 V and 1.67 V for the first cell on the schematic; hold cascode 1.24 V at most; every device 1.37 V at most. The planted fault hold_cascode_shorted gives 1.64 to 1.97 V and is caught. tests/test_soa.py compares the bench's track point with the voltage plan within 50 mV. Met.
   * - F2
     - The cascode's Vce is the hold node (or output) less its line whether or not its tail conducts, so a two-level cascode line cannot follow power-down entry. The SEF's tail cascode line was fixed at 1.65 V and reached 1.63 V in sleep at ff_hot.
     - high
     - VCB sits at one level, 0.4938 VCC, in both modes, and VCH stays a Vbe below VCC in operation and rises to a leakage Vbe below it in power-down, which only lowers its cascodes' stress.
     - The SEF's soa bench in power-down with the clock held each way and with the clock path asleep: tail cascode 1.37 V at ff_hot, extracted. Power-down entry itself is the THA's row hbt_vce_sleep_entry, whose bench waits for the whole block and its bias cell (tha:spec:hbt_vce_sleep_entry in signoff/pending); the hand plan's entry column gives the SEF's tail cascode 1.36 V and the hold cascode 1.36 V at ff_cold.

Simulation check of the hand point
----------------------------------

The ngspice figures below come from the plain SPA deck of tests/cases/spa_plain.py (both halves, ideal tails and lines, rppd resistors at the point's lengths and widths) and from benches/sef.sp, each run as tests/test_hand.py runs it, on the hand point of commit 88c9841.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by, and status
   * - F3
     - The hand model treated every resistor as pure. The kit's rppd has capacitance to the substrate at both ends, which on the long auxiliary degeneration R_A (4 um wide, 7.3 fF at each end) bypasses it at GHz frequencies, so the subtracted current rises with frequency and the SPA alone came out tens of percent slower than the model.
     - high
     - ``pantas devices`` measures each end's capacitance at every corner in the card's own form (bilinear in width and length), and every rppd of the track path carries it in the model. R_A takes the narrowest width whose three-sigma local variation, from the kit's mismatch card, keeps the auxiliary current within 1%: 1.5 um, 1.27 fF at each end. The model also counts each pair's C_mu current into its cascode, the cascodes' common-base transfer and the stabilisation branch, which takes C_H's charging current out of Q_F's emitter.
     - SPA alone, ngspice against the model: 60.4 against 62.2 GHz at tt and 46.8 against 48.2 GHz at ss_hot with its own capacitances, 28.8 against 28.6 GHz and 24.4 against 24.1 GHz with 20 fF more per side (tests/test_hand.py's decks, with R_L 6 um wide for its current). SEF bench at tt: input node 33.6 against 35.4 GHz, hold node 35.3 against 36.7 GHz. tests/test_devices.py holds the end capacitance within 1% of one AC run and the local variation within 15% of 300 Monte Carlo resistors. The track path reads 13.0 GHz at ss_hot, open as pantas:hand:track_bandwidth; the track bench waits for the whole block. The drawn SPA and SEF alone reach 11.9 GHz at ss_hot after extraction (benches/spa.sp, row spa_bandwidth), because the SEF's drawn input nets carry about 19 fF each against the model's 10 fF of wiring (pantas:layout:sef_input_wiring).
   * - F4
     - The branch current ratio was chosen at 27 C. The loop gains fall at 125 C and rise with the cold corners' currents, so the ratio cancels less at the other corners, and the report gave HD3 at 27 C only.
     - medium
     - The hand point scans the tail ratio and T_A with each corner's tail currents, rppd sheet and temperature and takes the least worst-case HD3 at the worst corner, within the 1 dB gain-loss budget at 27 C. The report gives HD3 and HD5 at every corner.
     - Hand point: ratio 17.25, worst corner ff_hot at -59.7 dBc, tt -83.8 dBc; the 27 C rule gave -58.0 dBc at ss_cold. At ss_hot the model gives -61.0 dBc and a coherent-sampled transient of the plain deck -60.2 dBc (1 GHz, 0.5 Vpp differential). At tt the point sits in a cancellation notch, where the transient gives -71.9 dBc; tests/test_hand.py lists that case as a miss. The SPA's own HD3 bench waits for the SPA cell (pantas:cells:tha_spa).

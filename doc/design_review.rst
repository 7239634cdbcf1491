Design review findings
======================

This table follows each finding on the plan of the track-and-hold to the test or run that covers it. The findings R1 to R11 of the first design review get their rows with the THA's hand equations; until then they stand in signoff/pending. The rows below are the cases of the second review of the plan ("Cases from a second review of the plan"), each checked by the shortest simulation that shows it.

The decks are in benches/review/. They run one ngspice process at one corner with the kit's models. The SEF cell is the real one (cells/tha_sef.spice), while the comparator's input stage, the output stage, the clock input stage and the bias lines are stand-ins sized from the plan, in benches/review/stand_ins.spice. Every figure below was printed by the deck named in its row.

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
     - holds; bias cell not built, listed in signoff/pending
   * - S5
     - The clock inputs have no common mode in the port table, and the two allowed sources imply different ones.
     - case5_clock_common_mode_cold.sp, ss_cold: a sine biased like the input (VCC - 1.1 V) leaves the first CML pair's emitters 0.053 V above its tail's emitter, and its current falls by 24%. case5_clock_common_mode_hot.sp, ff_hot: a CML source at VCC - 0.25 V puts 1.72 V on the first CML stage's plain tail in operation, and 2.08 V if the clock runs while the path sleeps. With plain tails the range that works is VCC - 1.01 V to VCC - 0.47 V, or to VCC - 0.84 V if the clock may run during sleep.
     - The port table gives the clock common mode against VCC and the coupling. The clock input stage is designed for that range at ss_cold and ff_hot, with cascoded tails where it sees VCC in sleep, and the sample and wake benches run at both ends of the range. The AC-coupled case was not simulated.
     - holds, and the CML source fails too; clock path not built, listed in signoff/pending

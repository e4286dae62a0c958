Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case worked by hand, with the fix taken into the plan and the test or run that covers it.
A second reading of the plan added SR-1 to SR-3.
A row that a part still misses is listed in the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A NAND SR latch after a PMOS-input StrongARM goes to Q = QB = 1 in reset, so a capture tens of picoseconds late reads code 15.
     - high
     - NOR SR latch, which holds the decision through reset.
     - Row ``comparator_hold`` (``comparator`` bench at every corner), and the lane decided with the capture moved by -150 ps and +150 ps (``errors_capture_early``, ``errors_capture_late``).
   * - DR-2
     - The comparators' input channels form at the strobe and draw charge from the floating hold node, shrinking the held sample and shifting its common mode.
     - high
     - Hold capacitance large against the switched charge, so the held value moves by 2 mV or less. The ladder span follows the simulated sub-ADC transfer.
     - Row ``hold_kick`` (``sub_adc`` bench at tt, which also prints the sub-ADC gain from its transfer) and row ``comparator_threshold``. The held value still moves by more than 2 mV, so ``hold_kick`` is listed as unmet. The ``trim`` rows are measured at the ladder taps, and the model's block runs measure the sub-ADC gain at the hold node (0.95 at tt), which would make the ranges and steps referred to the T/H output about 5 % larger.
   * - DR-3
     - Residual ISI of 0.3 with outer levels at 120 mV closes the raw eye at the T/H output to about 3 mV.
     - high
     - The analog chain does most of the equalisation, Σ\|h_k/h0\| at most 0.12, outer levels at 125 mV, four CTLE peaking settings.
     - Rows ``pulse_isi`` and ``pulse_peak`` (``model`` bench at every corner, at the trained peaking code and sampling time) and the ``eye_th`` row from the lane.
   * - DR-4
     - The peak-distortion budget closed at 19.95 mV at typical and falls to 15 to 19 mV when hot.
     - high
     - Constant-gm bias, the post-cursor in the DFE, exact quantisation, noise at the corner's temperature, 5 mV reserve.
     - ``pd_margin`` row at five corners, from the model fed by the corner's block runs. It is listed as unmet with its figures, because the comparator offsets of RV-5 set the worst eye.
   * - DR-5
     - A sub-ADC offset of +50 mV drives the decision-directed votes the wrong way and no end code is reached, so nothing is flagged.
     - high
     - Decision-free acquisition before the sign-sign loop, an out-of-range flag, a level-occupancy check after lock.
     - Logic bench cases at +50, +42 and +35 mV (the first two flagged, the third locked), and a sub-ADC at +60 mV with clipped codes, flagged.
   * - DR-6
     - The ladder's common mode is set from a rail while the T/H's follows the buffer, so PMOS pairs scale the thresholds by 17 to 35 % at ss_cold.
     - high
     - A vcm pin from a replica of the buffer's output stage, and each string held at vcm at its midpoint.
     - ``bias`` bench (``vcm_error_mv``) and ``ladder`` bench (``cm_error_mv``), and the ``trim`` bench's ``cm_error_mv`` at the end codes over the three named seeds, at every corner.
   * - DR-7
     - Two 64-fin pairs give 6.75 mV of threshold sigma a comparator, which no sub-ADC trim removes.
     - high
     - Input devices of about 256 fins for 3.5 mV, realised thresholds in the model, offset and gain defined on the four PAM4 levels.
     - The ``sndr``, ``gain_mismatch`` and ``pd_margin`` rows with every device mismatched by the named seed, and the model's thresholds taken from the same seed. See RV-5 for the sigma found.
   * - DR-8
     - Common votes go to the digital terms, so the mean of the four trims random-walks to an end code.
     - medium
     - Recentre the four trims when their mean reaches one step.
     - The logic bench's million-symbol case after lock: no trim reaches an end code and the mean trims stay within one step. SR-1 replaces this recentring.
   * - DR-9
     - A 6-bit binary gain DAC breaks the 0.5 % step at its major carry in 40 % of draws.
     - medium
     - Segmented current DACs with unary upper bits and a 7-bit gain code at 0.3 % a step.
     - The ``trim`` bench over the three named seeds at every corner, every code through the RTL decoder's patterns (``gain_trim_step``, ``monotonic``).
   * - DR-10
     - At 64 fins the sub-ADC SNDR budget comes to 19.9 dB against 20.
     - medium
     - The comparator sizing of DR-7 and a T/H switch sized for the larger load.
     - ``sndr`` row at both slow corners, listed as unmet with its figure (RV-5).
   * - DR-11
     - The aggressor's current follows the corner, so the ripple is 22 to 43 mVpp instead of 30.
     - medium
     - The bench holds the DSP current at every corner by the bank's multiplier and prints the ripple.
     - ``ripple_mvpp`` printed by the lane at every corner.
   * - DR-12
     - 127 symbols after start-up give at most 252 compared bits.
     - medium
     - 160 symbols after start-up, counting only the bits actually decided. The lane now judges eight words (128 symbols) with 12 decided symbols ahead of them for the checker's sync (RP-1).
     - ``prbs_typical_bits`` and ``prbs_corners_bits`` rows, at least 254 bits, from the replayed checker's count.
   * - SR-1
     - Offsets of +30, -30, -30 and -30 mV, each inside the required range, need 45 mV of trim when estimated against the mean of the four, so a good part is flagged. One sub-ADC at +60 mV with clipped codes reads only 37.5 mV above the mean, so a bad part is missed, and a trim stuck at its end code raises no flag.
     - high
     - Estimate offsets against mid-code, hold the FFE DC term at zero, drop the recentring of DR-8, and flag a sub-ADC whose trim stays at an end code while its votes still pass D, also after lock.
     - Logic bench cases with those offsets (all corrected, none flagged), the +60 mV case, and the end-code flag, which the RTL raises at every window end also after lock.
   * - SR-2
     - No logic finds or drives the CTLE peaking code, so on a chip the code stays where it is tied and a part that needs 10 dB of peaking at the 7 dB setting is 3 dB short near 4 GHz.
     - high
     - A sequencer step that tries the four codes, keeps the one with the smallest equalised error, and drives peak0 and peak1 from a register. The lane uses only that result.
     - The sequencer's peaking search on the model, whose code the lane uses at every corner, and the logic bench's peaking cases at a stronger and a weaker front end (``peak_high`` and ``peak_low``, both passing in the ``logic_bench`` row).
   * - SR-3
     - The margin row subtracts noise after the quantiser, so a threshold 2 sigma off turns an 80 mV opening into 40 mV while the row prints 65 mV.
     - high
     - For each ISI pattern, sweep the quantiser input over ±Qσ of the noise and jitter ahead of it and take the worst equalised result, with no later subtraction.
     - ``pd_margin`` row: budget/pd_margin.py sweeps every pattern's quantiser input over ±4.75 σ through the realised thresholds and subtracts nothing afterwards.

The review of the first lane added RV-1 to RV-9, and the review of the revised plan AR-1 to AR-5.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-1
     - The transistor lane costs 19 to 28 CPU minutes a corner, and the model, trim, SNDR and doubled-wire runs would take CI past an hour.
     - high
     - The ladders' trim decoders move into the logic, the start-up is shortened, and the block runs serve the model and the lane once a corner.
     - The CPU time a corner, measured by the CI run and given in the README. The decoders are out and the start-up is 1.5 ns. The block runs were shared between benches for a time and are now made by each bench again (RT-1). The lane carries the comparator's amplifier, so a corner costs more than the 10 CPU minutes of RV-1, and the budgets of RP-4 replace them.
   * - RV-2
     - ff_hot decides 36 of 320 bits wrong, with residual ISI of 0.25 at the highest peaking code.
     - high
     - A peaking range that reaches every corner, and the bits decided by the logic's FFE and DFE.
     - ``pulse_isi`` at every corner (the CTLE's low-frequency section and wider codes) and ``prbs_corners`` at ff_hot from the logic's checker.
   * - RV-3
     - The cursor at the T/H output is 101 mV at ss_hot against 119 mV at tt, and the smallest eye is 38.6 mV.
     - high
     - A front-end gain that holds over the corners.
     - ``eye_th`` at both slow corners. The CTLE change cut the residual ISI, but the buffer's gain still falls by 2 dB from ff_cold to ss_hot, and three trials at gain tracking were not adopted (design note "rx_cml_buffer: gain over the corners"). With the comparator's amplifier (CD-1) the smallest eye is 36.05 mV at ss_hot and 30.23 mV at ss_cold, with the outer levels compressed, and ``eye_th`` is listed as unmet.
   * - RV-4
     - At ss_hot the decision lands 118 ps after sampling, later than a capture moved 150 ps early from 250 ps.
     - medium
     - The logic captures sub-ADC k on the rising edge of ph k+1, 375 ps after its sampling edge.
     - The lane's three co-simulated capture copies, at the capture edge and moved by -150 and +150 ps, each replayed through the logic (``errors_capture_early``, ``errors_capture_late``), at every corner.
   * - RV-5
     - The comparator's offset sigma is 5.5 mV against the 3.5 mV of the budget.
     - medium
     - More gain ahead of the latch, or a budget that carries the measured sigma through the seeds' realised thresholds.
     - ``sndr``, ``gain_mismatch`` and ``pd_margin``, with every device mismatched by the named seed, and the project's row ``comparator_offset``. The StrongARM's sigma with every device mismatched was 8.8 mV at tt, and the comparator now puts a floating-inverter amplifier ahead of its latch (CD-1), for 3.66 mV at tt and 3.72 mV at ss_hot. ``comparator_offset`` stays listed as unmet with these figures, and so does every one of the other rows that still misses.
   * - RV-6
     - The lane bench decides the symbols itself, so its errors are not the receiver's.
     - high
     - The logic's capture flops co-simulated in the lane deck, and the bits decided by its FFE, DFE and PRBS checker.
     - ``prbs_typical``, ``prbs_typical_bits``, ``prbs_corners`` and ``prbs_corners_bits``, whose errors and bits are the checker's own counters in the logic replayed on the codes that the co-simulated capture flops took (d_cosim with Icarus), tested on a digital stream by tests/lane_cosim_test.tcl.
   * - RV-7
     - The lane has no mismatch, so the correction is never exercised on transistors.
     - high
     - One named seed in the lane and its block runs, the model's thresholds from the same seed.
     - Every lane, model, trim and SNDR deck gives each transistor the threshold offset drawn from the seed's name and its instance path (tests/mismatch_test.tcl). The lane rows and the agreement rows use seed alder.
   * - RV-8
     - The held value moves 10.5 mV across the strobe.
     - low
     - None needed for the decisions, because the references take the same kick.
     - ``hold_kick``, listed as unmet with its figure, and the sub-ADC gain measured in the model's block runs.
   * - RV-9
     - rx_ref_ladder.sch held 2,621 components written by a generator, which nobody reads or edits in xschem.
     - low
     - With the decoders in the logic, the ladder is drawn with instance arrays for the unit sources and switches, and the generator goes.
     - The schematic itself, 116 device symbols, and the ``ladder`` bench.
   * - AR-1
     - A co-simulated logic from reset counts no bits in a 24 ns lane, and even warm a deck that stops 0.5 ns after the last judged symbol counts 249 bits.
     - high
     - A warm start from stored codes through the registers, and a deck that runs past the last judged symbol by the logic's latency.
     - ``prbs_typical_bits`` and ``prbs_corners_bits`` from the checker's count. The lane's logic takes the codes through the register bus on a fast clock burst in its first 0.8 ns and starts at the check (design note "Lane: starting the logic warm in a short deck"), and the deck ran 3.875 ns past the last judged symbol, the latency that tests/lane_cosim_test.tcl measured on the RTL, until RP-1 moved the logic's counting to a replay after the deck.
   * - AR-2
     - The model-against-lane margin turns on one code flip, and seeds drawn in netlist order give a device different offsets in different decks.
     - high
     - Compare the margin before quantisation, and draw every device's offset from the seed and its instance path.
     - ``model_budget_agreement`` (``margin_error_pct``, the logic's taps on the unquantised held values) and ``model_eye_agreement`` at every corner.
   * - AR-3
     - Peaking search and coarse gain judged against fixed levels pick the wrong code and flag healthy sub-ADCs at ff_hot.
     - medium
     - Score each peaking code by its error with the main tap normalised to its own mean \|x\|, and set coarse gains against the mean of the four with the common gain in the main tap.
     - The logic bench's peaking-search cases at a high-gain and a low-gain front end, and ``convergence`` and ``gain_mismatch`` at ff_hot with no flag.
   * - AR-4
     - With the decoder in the RTL, a sign-bit slip in the offset split passes every check that ties the lines from a bench-side decode.
     - medium
     - The trim bench and the lane tie the ladder lines from the RTL decoder's own patterns, and the model takes lines with per-line weights.
     - The ``trim`` rows (every code through the RTL decoder's patterns, run in Icarus), tests/trim_decoder_test.tcl, and the fault ``trim_offset_sign`` on the decoder's offset sign bit, which moves the ``offset_trim_step`` row of the trim bench. The logic bench's model takes the lines as well, but no run has shown the logic bench failing under that fault.
   * - AR-5
     - A parallel ckc path still carries the T/H gate's delay at ss_hot and cannot move the decision early enough.
     - medium
     - Capture on the rising edge of ph k+1 and leave the strobe as it is.
     - As RV-4.

The design departs from the plan where a block could not meet its rows as planned.
Each departure is listed below with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CD-1
     - The planned PMOS-input StrongARM has a threshold sigma of 8.8 mV at tt and 10.6 mV at ss_hot with every device mismatched, because its input pairs integrate with a gain of only about 2.3 before the latch takes over. Thresholds up to 25 mV off their taps made the lane at tt err in 52 of 315 bits.
     - high
     - A fully dynamic floating-inverter amplifier from an 80 fF reservoir ahead of a PMOS StrongARM latch and the NOR SR latch, with the same ports (design note "rx_comparator: floating-inverter amplifier ahead of the latch"). Its input channels are off in reset and form at the strobe, so the plan's rule that the comparator inputs' channel stays formed through reset is not met. The held value therefore still moves by 4.98 mV across the strobe and its common mode by 59.3 mV after the decisions at tt, and both are restored at the next track.
     - ``comparator_hold`` and ``comparator_threshold`` at every corner, the project's row ``comparator_offset``, ``hold_kick`` (listed as unmet at 4.98 mV), and the lane's ``prbs_typical`` and ``prbs_corners`` with the capture moved by -150 ps and +150 ps.

   * - CD-2
     - rx_track_hold takes a ninth port, ckr, the ck of the slice sampled one UI earlier, so that it can reset its hold node before it reconnects (RT-3). Cases worked before it was built: the reset must start after the slowest decision and end as the switch closes, a stack of series devices leaves nodes that float at the operating point, and the previous slice's ck carries the reset's gate load. The first stack of three 16-fin devices left most of the sample (131 to 169 mV of 250) and its inner nodes stopped the model's DC transfer at ss_cold.
     - high
     - One 160-fin device across the hold nodes, its gate the NOR of ck and the inverted ckr, every node driven at the operating point. The reset gate rises 153 to 174 ps after the sampling phase's edge (about 138 ps after ck falls at ss_hot, track_hold bench) and falls 3 to 5 ps after ck rises. The latest of a sub-ADC's 15 comparators latches 81.0 ps after ck falls at ss_hot (sub_adc bench). The previous slice's ck carries 14 more fins, and the NOR's 48 fins on ck slow its fall by under 1 ps.
     - The track_hold bench's ``reset_residual_mv``, ``reset_start_ps`` and ``reset_overlap_ps``, the sub_adc bench, which fails if a comparator latches after the reset starts, and ``isi_tap_3`` at every corner.

The doubled wire loads were reviewed as one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - WL-1
     - With the wire loads of each T/H output to its comparators and of each clock buffer output doubled, the model's margin at ss_hot falls from 20.00 to 1.81 mV in the CI run of 21e0a69 (18.07 mV in the run before it, whose pulse records differed only in their last digits), where sub-ADC 3's eye at +0.1 UI dropped by nearly a code step of 20 mV with its fitted gain at 0.9049 in place of 0.9072, and the lane's eye at ss_cold falls from 30.23 to 20.03 mV with 6 counted errors. The slow-corner eye is already under 40 mV at wire = 1, because every slice's comparators load the T/H and the buffer while it tracks (design note "Held levels at the slow corners").
     - medium
     - The T/H reset (RT-3) and the buffer's output stage for the real load (RT-2), with the reset nets' wire load scaled too (RR-5). With them the lane carries PRBS7 without error at both slow corners at wire = 2, with smallest eyes of 44.92 mV at ss_hot and 54.06 mV at ss_cold against 44.75 and 53.66 mV at wire = 1, and the SNDR is 21.50 and 22.35 dB at wire = 2 (``signoff sim`` on revision 7ddced8 and its margin scan). The model's margin still misses at wire = 1 and 2 alike (RR-1).
     - The stretch rows ``eye_th_wire2``, ``prbs_wire2``, ``sndr_wire2`` and ``pd_margin_wire2`` in every CI run, the block benches at wire = 1 and 2 at every corner (design note "Blocks at doubled wire loads"), and the margin scan over wire = 1, 1.5, 2 and 3 at ss_hot and ff_hot (``make margin-scan``, tabulated in "Margin scan against the wire factor").


The review of the trained lane added RT-1 to RT-10, and the review of the plan after it RP-1 to RP-5. Of the front end's repair for its real load (RT-2 to RT-5), the T/H reset, the benches on the real load and the buffer's output stage are built, and the strobe kick is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RT-1
     - The lane, model, sndr and pulse benches read one bench's block runs from a store under build/, and without it CI costs about 690 CPU minutes.
     - high
     - The store is taken out and each bench makes its own block runs in its own run folder. The lane deck judges eight words and replays the logic after the deck (RP-1), the pulse records run on transistor stand-ins of the comparators, the pulse bench is gone, and signoff runs at one job a core.
     - The CPU minutes that every command bench prints (``cpu_minutes``) in the CI run, given in the README, and the lane and model benches at tt timed alone with ``/usr/bin/time``. The comparator search now starts from a bracket of 16 mV and its strobe runs end at 240 ps (design note "Model block runs: search cost"), and the block runs still cost about 7 CPU minutes a corner against 6 (``block_run_time`` in the pending list).
   * - RT-2
     - The buffer's followers slew on full-swing steps into the real load.
     - high
     - An output stage for the real load: followers and sinks of 165 fingers (three times the old), and the pair and its tail at twice their width and current with the load and degeneration resistors at half (325 and 360 ohm) and a 60 fF degeneration capacitor. Tripling the followers alone left every step ringing on the pair's 650 ohm drains (148 / 145 ps at ss_cold), and the pair at 1.5 times its current still took 128.7 ps on a rising step at ss_cold. On the buffer bench with the real load and the rail's dip a full-swing step now settles to 2 mV in 121.4 ps rising and 112.9 ps falling at ss_cold and 106.8 / 95.9 ps at ss_hot, and in at most 123.2 ps at wire = 2. The buffer draws 7.92 mA at tt, 5.07 mA more than before, within the 7 mA that the energy row leaves (RQ-5). The earlier transient failure at its first step came with the T/H dummies' internal nodes hanging on 1 Tohm shunts, and the bench now shunts every node with 1 Gohm (design note "rx_cml_buffer follower slew into the real load").
     - The project's rows ``buffer_settle_rise`` and ``buffer_settle_fall`` at ss_hot and ss_cold, and ``buffer_settle_rise_wire2`` and ``buffer_settle_fall_wire2`` at wire = 2 (buffer bench, in CI), and ``eye_th`` at both slow corners.
   * - RT-3
     - A reconnecting T/H puts a tap at 3 UI that no equaliser tap reaches.
     - high
     - A reset of the hold node before reconnection: a 160-fin device across the hold nodes whose gate is the NOR of ck and the inverted ck of the slice sampled one UI earlier (port ckr, departure CD-2). It leaves at most 0.55 mV of a 250 mV sample at every corner and wire factor (design note "rx_track_hold: reset of the hold node"). The model's clocked records take the reset from the same T/H.
     - The project's row ``isi_tap_3``, the lane's fitted tap at 3 UI within 1 mV at every corner, and the track_hold bench's ``reset_residual_mv``.
   * - RT-4
     - The T/H and buffer benches load with stand-ins about half the real comparator load.
     - high
     - The track_hold and buffer benches load with the real buffer, four T/Hs on their own clock buffers and 60 real rx_comparator instances at the T/H common mode, and measure capacitance differentially (383 to 386 fF a slice at wire = 1 with the old switch, 399 to 400 fF with the new one). With the old buffer the tracking bandwidth was 6.16 GHz at ss_hot and 8.37 GHz at ss_cold, about three quarters of the delay in the followers. With the output stage of RT-2 and the switch at 672 fins it is 14.00 GHz at ss_hot and 14.82 GHz at ss_cold (design note "rx_track_hold: tracking bandwidth on the real load"). The CTLE bench now drives the real buffer in place of a 10 fF stand-in.
     - The project's row ``track_bandwidth`` at ss_hot and ss_cold.
   * - RT-5
     - The strobe kick is largest at the cold corners and hold_kick is judged at tt only.
     - medium
     - ``hold_kick`` at every corner, with the strobe through rx_clock_buffer and the held value judged from just before the strobe until the last comparator has latched, before the reset starts. The kick is 2.7 to 34.7 mV over the corners with the 672-fin switch (3.1 to 34.2 mV with the old one). It comes from the input channels forming at the strobe on the floating hold node, which shrinks the held difference by 5 to 20 %, and four kinds of change to the comparator (dummies on the opposite clock, PMOS neutralising capacitors, the input split, a smaller reservoir) each cost as much input capacitance, threshold sigma or decision time as they cancel (design note "rx_comparator: strobe kick over the corners").
     - ``hold_kick`` at five corners, listed as unmet in the pending list. The sub-ADC's gain falls with the kick, and the gain trims and the lane's eyes carry it.
   * - RT-6
     - The model's block runs leave out every clocked and large-signal effect.
     - high
     - Clocked decks of the front end with four T/Hs on their own clock buffers, the die rail, package and aggressor, and a stand-in for each slice's comparators (one rx_comparator of the schematic at m=15, clocked by ckc), at each peaking code. Their held values give each code a sampling shift, a gain, terms for the held values 3 and 4 UI back, a term for the step into the symbol and an offset (design note "Model: blind to the clocked front end"). The thresholds on each sub-ADC's shared hold node were searched and not taken for their cost (design note "Model block runs: thresholds on the shared hold node").
     - ``model_eye_agreement`` and ``model_budget_agreement`` at every corner and the lane's ``eye_error_pct`` and ``margin_error_pct`` at wire = 2. The stand-in's held values and eyes lie within 5 % of the real comparators' at tt, ss_cold and ff_cold (design note "Model: blind to the clocked front end", section "Comparator stand-in"). The per-sub-ADC gains and thresholds and the follower's slew past one UI are listed in the pending list.
   * - RT-7
     - The lane's codes come from the C++ copy of the logic, not the RTL.
     - high
     - The RTL built once by make with Verilator as a trainer linked with the model, trained on the corner's parameter file by the lane and sndr benches.
     - The trainer's count of words compared with the bit-true copy, printed by the lane and sndr benches, which fail on any word that differs, and tests/trainer_test.tcl.
   * - RT-8
     - Two model rows show no distance to failure.
     - medium
     - The model bench trains over eight named noise seeds and prints the worst of each figure, the noise factor at which the worst eye closes (``pd_margin_close_q``), and the largest wander of a trim from its own mean over a million symbols after lock (``trim_wander_codes``).
     - ``offset_after``, ``gain_mismatch``, ``convergence`` and ``pd_margin`` at every corner, and ``trim_wander_codes`` printed at every corner and wire factor. The trims shift on lock to a middle gear and 64 windows later to a slow gear (design notes "Logic: slow gear for the trims after lock" and "Logic: trims still moving after 65,536 symbols"), and the logic bench's gain-kick cases, which fail, stay in it as listed misses.
   * - RT-9
     - Bad inputs pass: a cut parameter file, taps outside their ranges, a logic case beyond any physical range, a training that never locks.
     - medium
     - Each ends with a message and a non-zero exit, and a training that never locks prints no convergence figure.
     - tests/model_test.tcl, tests/trainer_test.tcl and the logic bench's case tests.
   * - RT-10
     - Small breaches of the project's rules.
     - low
     - An error inside a listed miss fails the tests, the Tcl copy of the trim decode is gone from the benches, .ci/run installs Verilator, NumPy and xschem from Debian, the latch fault's comment and rows SR-2 and AR-4 say only what the runs show, the pulse rows are judged at the trained code and phase in the model bench, and the agreement percentages and the kick have known-answer tests.
     - tests/harness_test.tcl, tests/trim_lines_test.tcl (a missing RTL decoder fails), tests/lane_measure_test.tcl and tests/sub_adc_measure_test.tcl.
   * - RP-1
     - A deck that ends one capture edge after the last judged symbol loses bits at both ends.
     - high
     - Eight judged words with 12 decided symbols ahead of them, a deck that ends 0.7 ns after the last judged sample, and a word holding a symbol that no copy captured fails the bench (design note "Lane: deck length and cost").
     - ``prbs_typical_bits`` and ``prbs_corners_bits`` from the replayed checker's count, and tests/lane_cosim_test.tcl.
   * - RP-2
     - The RTL's codes and a separate C++ training's codes need not match.
     - high
     - The lane and sndr benches take the RTL's own codes and check the bit-true copy word by word in the same run.
     - As RT-7.
   * - RP-3
     - Clocked block runs do not fit in 4 CPU minutes.
     - high
     - Stand-ins in the clocked decks whose held values and eyes lie within 5 % of the real comparators at tt, ss_cold and ff_cold, and one clocked deck timed at tt (251 CPU s with the real load, about 33 s on the stand-in).
     - The model bench's CPU time in the README. The block runs cost about 7 CPU minutes a corner against 6, listed as ``block_run_time``.
   * - RP-4
     - The lane and CI budgets do not close.
     - high
     - Lane deck at most 24 CPU minutes at tt and 32 at any corner, CI at most 70 minutes on 8 cores at one job a core.
     - The README's CI time and CPU minutes by bench, from the same run.
   * - RP-5
     - Spreading the aggressor eases the rail.
     - medium
     - The aggressor keeps its single edge, and the lane fails outside 27 to 33 mVpp of ripple.
     - ``ripple_mvpp`` printed and checked by the lane at every corner.

The review of the reset lane added RR-1 to RR-5, and the review of the plan after it RQ-1 to RQ-5. RQ-6 and RQ-7 were found later in the correction's traces and the datasheet, and RQ-8 in trainings with other mismatch samples. Every fix in the table below is built. The margin still misses at ss_cold and ff_cold, the gain mismatch at ss_cold and ff_cold, and the flow costs more than the plan allows, so those rows stay in the pending list with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RR-1
     - The peak-distortion enumeration reads the pulse records at the trained phase without the clocked shift, gain, offset, slew and memory that the training and the lane use.
     - high
     - The enumeration evaluates the model's held-value equation, with the step into each sample enumerated and the earlier held values bounded like the tail, at the lane's sampling instant ± 0.1 UI, through the function ``held_value`` that the simulation also calls (design note "Model: pd_margin on the clocked equation misses at ss_cold and ff_cold"). Each opening is now taken about the logic's slicer, because the margin of the eye between its two levels read 20 mV at ff_hot while the model's checker counted errors there (design note "Model: errors at ff_hot under a 20 mV margin"). In the release check of ea31407 the margin is 19.88 mV at tt and misses at every other corner: the slicer lies 7 to 8 mV off the worst eye's middle at ss_hot and ff_cold and on a code at ff_hot, and at ss_cold the enumerated cursors take 38 of 64 mV at +0.1 UI.
     - ``pd_margin`` at every corner, the model's unit test in which the budget's held values equal the simulation's for every pattern of a record with known shift, gain, slew, offset, memory and transfer, with a test that removing, doubling or flipping any one term fails (29 changes), and the unit tests of the opening about the slicer (an eye of x = 3 and 7 at c_main 409 and 410, and the middle eye moved either way by c_dc).
   * - RR-2
     - The gain loop stops 2 to 3 % apart at four corners.
     - high
     - The slow gear votes every trim over 4,096 samples of its sub-ADC, in the RTL and its bit-true copy, and the training runs 262,144 symbols, at least ten slow decisions (design note "Logic: gain step's share of its window"); the gains now settle in the fast gear at 6.25 % of its samples and the slower gears hold them at 12.5 % (RQ-8). The mismatch is 1.03 % at tt and 0.78 % at ss_hot and still 3.4 to 3.9 % at ss_cold and ff_cold, because each level's held values span under 7 mV against a 20 mV LSB, so the sign-sign votes balance where the thresholds lie and not where the row's least-squares fit is best.
     - ``gain_mismatch`` at every corner over eight seeds, and the logic bench's case ``gain_spread`` (gains 1.04, 0.97, 1.025 and 0.955: 7.08 % untrimmed, 1.35 % at the end with the present gears). The two gain-kick cases still fail and stay listed misses.
   * - RR-3
     - The quantised margin moves in whole codes, and nothing shows the analog opening behind it.
     - medium
     - For the worst eye the budget prints the level spacing, the opening without noise, the peak distortion of the enumerated cursors, of the tail and of the memory bound, Q × σ with its front-end, comparator and jitter parts, the opening with noise ahead of the quantiser and the quantised opening, and the model bench prints them as figures.
     - The printed terms of the model bench at every corner, tabulated in the README, and the model's unit test of the terms on a hand-worked record.
   * - RR-4
     - The buffer's output stage still limits the front end: 150 to 180 ps to settle a full-swing step against the 125 ps UI, 6.16 and 8.37 GHz of tracking bandwidth at the slow corners, and a transient that failed at its first step at ss_hot.
     - high
     - The output stage of RT-2, with the transient failure traced to the T/H dummies' internal nodes on 1 Tohm shunts and the buffer bench in CI at about 2 CPU minutes a run (design notes "rx_cml_buffer follower slew into the real load" and "rx_cml_buffer bench on the real load").
     - ``buffer_settle_rise``, ``buffer_settle_fall`` and their wire = 2 rows, ``track_bandwidth``, and the lane's fitted taps at every corner.
   * - RR-5
     - The T/H's reset nets keep single wire loads at wire = 2.
     - low
     - The nets reset, ckrb and nor_mid carry 0.15 fF × cfac × wire, as the T/H's other nets do.
     - The wire = 2 rows and the margin scan.
   * - RQ-1
     - The gain step's share of its window hides 1.8 to 3.5 % of gain mismatch.
     - high
     - As RR-2: 6.25 % in the fast gear, which hides about 0.9 % on the row's fit, and 12.5 % in the slower gears (RQ-8). A 3.1 % share over 16,384 samples gave 1.83 % at tt, worse, because the gains settle nearer the votes' zero.
     - ``gain_mismatch`` at every corner and the kick_gain cases of the logic bench.
   * - RQ-2
     - CI cannot close at 70 minutes once the buffer bench, the flow and the layout fault are added.
     - high
     - The buffer bench's operating points now take KLU and source stepping alone, so a run costs 1.6 to 1.9 CPU minutes against 2.3 to 3.4 before, and its four runs in CI take about 8 CPU minutes. The CI run of 25cad3f took 34.9 minutes on 8 cores with the buffer bench in it. The flow bench took 125 CPU minutes and 48 minutes of wall time on 3 threads, 111.5 CPU minutes of it in detailed routing, against the plan's 130, after timing-driven placement and the stage reports were cut, and no routing setting found cuts it (design note "Flow: run time of the logic"). The flow's fault stops after synthesis, where the flow's check of its constraints finds unclocked registers, in about 4 CPU minutes, and is judged on the project's row flow_constraints. The CI run of aba366d took 64.1 minutes on 8 cores, within 70 but over the aim of 30, with the flow bench (127.56 CPU minutes on 4 threads) its longest path. The flow now runs at 35 % utilisation with one site of cell padding and detailed routing on global routing's access points, 96.74 CPU minutes alone and 122.88 with eight jobs in the release check of ea31407, which took 4,372 s (design note "Flow: run time of the logic"). The flow's fault was caught in that release check.
     - The README's CI time and CPU minutes by bench.
   * - RQ-3
     - An AMI receiver built from the model's records counts the channel twice, or not at all.
     - high
     - The AMI receiver holds the front end from the pad alone, fitted to pad runs at every corner and peaking code that drive the pads through the channel's source impedance and DC blocks with the TIA's edge, and it applies the clocked terms at its sampling instant. The lane gives pyibis-ami the project's channel and the IBIS pin of the corner (the AMI receiver's guide).
     - ``ami_agreement`` at every corner. With the channel's loss raised 1.4 times the lane's eye fell to 29.46 mV and the AMI's to 27.00 mV (``make ami-channel`` at tt, run once outside CI).
   * - RQ-4
     - The budget's printed terms leave out the clocked effects that RR-1 puts into the margin.
     - medium
     - The budget prints the clocked gain with the transfer's compression at the outer level, the slew on a full-swing step, the memory bound and the offset left after the trims, and the opening without noise and the quantised opening with each of them set to zero in turn.
     - The printed terms of the model bench, and the model's unit test of the terms.
   * - RQ-5
     - Followers of its own for each slice cannot meet both 12 GHz and the energy row.
     - medium
     - The shared output stage of RT-2 draws 5.07 mA more at tt, within the 7 mA that the energy row leaves, and per-slice followers were not built. It loses the stretch row of 0.6 pJ/bit.
     - ``energy`` at tt. ``energy_stretch`` is listed as missed.
   * - RQ-6
     - The lock time stood for convergence while trims moved past 65,536 symbols at tt and ss_hot.
     - high
     - Middle gear after lock, convergence read from the trace; the gears are those of RQ-8.
     - ``convergence`` at every corner and the logic bench's nominal case.
   * - RQ-7
     - The datasheet gave a 20 mV LSB at every corner.
     - low
     - The full scale is stated at tt and follows the ladder resistors elsewhere.
     - None, a change of the datasheet alone.
   * - RQ-8
     - Convergence held only for mismatch seed alder: elm settled after 102,656 symbols.
     - high
     - Trims' lock rule over four decisions; slower gears step gains at twice the fast share.
     - ``convergence_samples`` at tt, seeds birch, cedar and elm.
   * - RQ-9
     - Gain mismatch at ss_hot misses 2 % with other samples: 2.647 % (acacia).
     - high
     - The gain_samples bench; three recorded vote changes failed elsewhere, so the votes stay and the row is listed unmet.
     - ``gain_mismatch_samples`` at ss_hot, six seeds.

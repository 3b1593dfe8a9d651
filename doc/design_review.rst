Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the requirements and working concrete cases through it by hand and in short Python calculations. No circuit was simulated in the review. A second reading of the plan found three more cases (D1 to D3). The first transistor lane was then reviewed against the netlists with short simulations, which gave L1 to L9. The trained lane was reviewed against the netlists, benches, model and logic by hand arithmetic on the project's own figures, with nothing simulated, which gave T1 to T6. The steered window and the lean tdac were reviewed against the netlists, benches, logic and sign-off configuration, with rx_ctrl synthesised and timed on the slow Liberty and the model run again on a sign-off run's block measurements, which gave W1 to W7. Each finding is listed with the case that fails, its severity, the fix taken into the plan, and the test or run that covers it. A bench that does not exist yet is named with its key in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The window drifts with the clock path. With the bench delay fixed at typical and 150 to 250 ps of inverters in clkbuf, the window lands 45 to 110 ps late at ss and 20 to 50 ps early at ff, about 1 mV of eye lost per ps.
     - serious
     - clkbuf insertion at most 100 ps at tt, hs(t) measured through clkbuf from the bench clock pins, one bench delay per channel for the best worst-corner margin, a drift line in the voltage budget.
     - benches/blocks/clkbuf_timing.py and benches/blocks/clkbuf_loaded.py (insertion and drift at each corner); the lane at ss and ff in every sign-off run. python3 -m drupa4.aperture prints the hs(t) centroid and width against the CK pin, and drupa4.model prints the eye at the applied delay against the corner's own optimum (``drift_mv``); neither runs in sign-off yet (``model_bench``).
   * - R2
     - A fixed reference current into poly loads spreads the CTLE output common mode by 0.4 V over the corners, which compresses the outer levels at ss and pushes the integrator pair into triode at ff.
     - serious
     - k·VDD/R_poly bias for the CTLE and integrator tails, holding the CTLE output at 0.62 VDD.
     - bench ``ctle`` prints ``out_cm_v`` and ``level_ratio`` at every corner; benches/integ_op.py (Vds - Vdsat of every pair and tail at ss and ff).
   * - R3
     - At an integrator gain of 1 the droop with the DAC's constant current is at least 0.64 V, the pair reaches triode at ff and the top DAC codes take 98% of the tail.
     - serious
     - Gain about 0.6 (about 280 fF a side), tail at least 1.0 V × Gm, span ±540 mV nominal with an LSB of 2.11 mV, trim limit 33 codes.
     - bench ``integ_op`` at every corner (row ``integ_headroom``); bench ``dac`` at every corner (span, step, reversals and ``dac_lsb``); bench ``dac_mismatch`` (LSB rows in 8 samples at every corner), written but not in the sign-off configuration yet.
   * - R4
     - Whole-code sign-sign tracking on levels spread ±50 mV by ISI wanders 5 to 8 mV rms and peaks at 19 mV.
     - serious
     - Lt and Lb carry four fractional bits; whole-code steps acquire, 1/16-code steps track in ADAPT.
     - logic bench case ``test_level_tracker_on_a_17mv_cloud`` (1/16-code steps from both sides within 5 mV of the cloud's noisy median; the whole-code tracker is kept as a listed miss at 12.9 mV); bench ``model`` at every corner (rows ``train_settle_words`` and ``train_settle_error``).
   * - R5
     - Linear eye scans over eight codes take about 130,000 word clocks against a budget of 8,000.
     - serious
     - Settling counted from the start bit, a coarse-to-fine scan of about six codes, edge bisection with a 16-word dwell, state budgets.
     - logic bench: bring-up on six parameter sets reaches ADAPT 3,617 to 3,788 word clocks after the start bit, and cases with the optimum at code 0 and code 15 (the clipped-table variant a listed miss); benches/model.py prints words per state (``model_bench``).
   * - R6
     - A shared clk250 edge lands among the transitions of one CK edge, so the load catches the even word before or after its shift and err_odd from one symbol or the next.
     - serious
     - The error decision is retimed on its phase clock beside the newest data stage, and each phase loads on its own copy of clk250 half a CK period from its shift edge.
     - bench ``lane`` at every corner: ``err_mismatches`` with the error slicer at the middle threshold, and the comparison in the logic's word order with one alignment for both phases (tests/test_compare.py).
   * - R7
     - The CTLE zero moves 1.8 times higher at ff than at ss, so a top code sized for 10 dB at ss gives 6 to 7 dB at ff.
     - serious
     - 4-bit code, top code sized for at least 9.5 dB at ff, code 0 with no capacitor.
     - bench ``ctle`` prints both boosts at every corner; the lane at ff.
   * - R8
     - The CPU budget was low by half, and a logic bench needing every corner's parameters would repeat the block measurements serially.
     - serious
     - Parameter sets in tests/cases from a committed generator, static DAC sweep with five spot checks, hs(t) bisection from a linear guess, lane minutes = 40.
     - ``cpu_s`` printed by every bench and per-bench times in report.json of each sign-off run; the logic bench reads its parameter sets from tests/cases.
   * - R9
     - A switch across the slicer inputs passes 10 to 20% of a far end that is sending, and the trim can then stop anywhere in ±15 mV.
     - serious
     - short_en also mutes the CTLE by steering its tail current into a dummy pair on the main source nodes, whose gates are pulled to VDD while muted, so the output common mode and load stay as in operation.
     - benches/blocks/ctle_mute.sp (mute ratio and output common mode); bench ``offset_sending`` at every corner (a trim search on transistors while the far end sends PRBS7 through the short channel, row ``offset_sending_residual``); logic bench case ``test_trim_with_the_far_end_sending``.
   * - R10
     - The operating point charges the coupling capacitors to the first transmitted level, and the whole run stays shifted by up to 500 mV.
     - moderate
     - The bench transmitter holds 0 V differential until the preamble.
     - bench ``lane`` prints ``pad_mean_mv`` over the preamble; tests/test_transmitter.py.
   * - R11
     - Time-outs on RESET and ADAPT raise a false flag on a trained link.
     - moderate
     - Time-outs on TRIM, LEVEL and SCAN only.
     - logic bench cases ``test_adapt_has_no_timeout`` (ADAPT for ten times the longest time-out) and ``test_start_held_low``.
   * - R12
     - Eyes compared at the CTLE output never test hs(t), the window or the DAC.
     - moderate
     - The agreement row compares slicer-referred eyes from the integrating-node difference at the StrongARM edge.
     - drupa4.model's ``frontend.slicer_samples`` gives the model's samples for the lane's symbols, and the lane writes the middle slicer's integrating nodes; ``eye_agreement_pct`` and the planted clkbuf fault are not built (``model_agreement``, ``fault_circuit_model``).
   * - R13
     - Sign and magnitude steering at constant total current moves the differential in two-unit steps.
     - moderate
     - The two's complement code with its sign bit inverted steers 511 offset-binary units.
     - bench ``dac_mismatch`` (a static sweep of all 512 codes in signed order in each sample, rows ``dac_mismatch_boundary_step`` and ``dac_mismatch_reversals``); benches/dac.py walks the codes in signed order nominally, not in sign-off yet (``dac_bench``).
   * - D1
     - Code bits reach the DAC unretimed. A threshold step from -1 to 0 flips all nine bits, and with the sign bit 200 ps early the DAC sits at full scale for 40% of a window, about 216 mV, against inner levels of 83 to 133 mV.
     - serious
     - The 20 decoded lines are latched inside each tdac, transparent only while its channel resets.
     - bench ``retime`` at every corner, rows ``retime_window_decision`` and ``retime_window_held`` of signoff/drupa4.toml (a -1 to 0 step with its segment line 200 ps ahead of its binary lines inside a window, against the same step in the reset half).
   * - D2
     - A static DAC sweep of matched devices can't see a reversal at a major carry: at 4% unit mismatch the step from -1 to 0 has a sigma of about 0.9 LSB.
     - moderate
     - The dac bench bisects the clocked threshold on both sides of each major carry in the mismatch samples and fails on a reversal or a step above 4 mV.
     - bench ``dac_mismatch``: 8 samples at every corner, the clocked -1 to 0 step and the static step at every segment boundary, rows ``dac_mismatch_boundary_step`` (at most 4 mV) and ``dac_mismatch_reversals``.
   * - D3
     - The lane simulates the schematic quad, so the long-channel row could pass on a circuit that the extracted quad would fail.
     - serious
     - Once the quad is drawn it is listed as a cell with its layout key in the lane's configuration, and the lane fails when the quad is not the extracted one.
     - not built (``quad_layout``).
   * - L1
     - The binary-weighted DAC switches all 511 units at the step from -1 to 0. A unit's current sigma of 3.0% gives that step a sigma of 0.68 LSB, so about 21% of channels reverse or step by more than 4 mV there, exactly where the middle slicer's threshold and its trim sit.
     - serious
     - rx_ctrl decodes the top four bits of the offset-binary code into 15 thermometer segments of 32 units, and the low five bits steer binary units of 1 to 16, so every carry switches at most 63 units.
     - tests/test_tdac.py (2k+1 units at the midscale carry and at the segment boundaries, operating points at tt); bench ``dac`` (every boundary bisected clocked on nominal devices) and bench ``dac_mismatch`` (boundary steps and reversals in 8 mismatch samples at every corner, rows ``dac_mismatch_boundary_step`` and ``dac_mismatch_reversals``). The decoder is in rx_ctrl: the logic bench case ``test_tdac_lines_follow_the_code_registers`` writes 15 codes from -256 to 255 into every channel's CODE register in manual mode, reads each back through the register port and compares the channel's 15 segment and 5 binary lines with the decode of the register. Every one-code step across a segment boundary (-33 to -32, -1 to 0, 31 to 32 and 63 to 64) switched 63 units on every channel. This was run as ``make logic`` on commit 29f659c in Icarus, on the model's front end with the synthetic parameter sets: 62 cases, none failed.
   * - L2
     - m= without mult leaves each multiplied kit device with one unit's mismatch, so a mismatch bench would show a carry sigma near 9 LSB and 19 mV of DAC offset that silicon does not have.
     - serious
     - mult equal to m on every kit device line with m > 1.
     - tests/test_netlists.py: every kit device in spice/ with m carries an equal mult, and 64 mismatch instances of 16 units with mult = 16 show 0.17 to 0.35 of one unit's current sigma (0.27 measured at tt, seed 7), while m alone keeps more than 0.7 of it.
   * - L3
     - The pre-trim offset is about 19.5 mV rms, so 64 mV is only 3.3 sigma, and each channel's LSB comes through one small mirror device with 3.7% sigma, so a -3 sigma channel at ss cannot trim 64 mV and a high-LSB channel at ff trims 80 mV without a flag.
     - serious
     - StrongARM input pair W 16 µm L 0.15 µm (2.4 µm² a device, 5.0 mV a pair, about 9 mV at the slicer input), the integrator gain still 0.555 at tt with the MIM unchanged; dacbias reference and output mirrors of 32 µm² (W 22.5 µm, L 1.42 µm); the clocked LSB held between 1.94 and 2.42 mV by project rows.
     - bench ``offset`` (8 mismatch samples at every corner: ``pretrim_mv`` on the stretch row ``offset_pretrim``, ``residual_mv`` on ``offset_residual``); bench ``dac`` (``dac_lsb``) and ``dac_mismatch`` (``dac_mismatch_lsb_low``, ``dac_mismatch_lsb_high``); benches/blocks/integ_gain.py and benches/blocks/slicer_decision.py; the logic bench's 64 and 80 mV cases in both signs at LSBs of 2.06, 2.17 and 2.28 mV.
   * - L4
     - 8 to 16 pF of unit gates hang on a weakly driven line, and the lane showed 12 LSB of threshold error in the first window after a 254-code step and about 200 ns to recover, against TRIM steps of 64 ns and SCAN dwells of 128 ns.
     - serious
     - Segmentation, and a 37-unit reference at 15 µA in each tdac (0.21 mS on 11.4 pF of unit gates, 52 ns at tt against about 250 ns). In a channel deck the gate line moved at most 0.2 mV on a -128 to 127 step at ss; the first-window error comes from the idacp and idacn nodes and the switched drains.
     - bench ``retime`` at every corner: rows ``retime_sign_step_error`` (first window after -1 to 0), ``retime_segment_step_error`` (first window after 31 to 32) and ``retime_wide_step_settled`` (16th window after 0 to 32), each at most 1 LSB. In the logic, a one-code step moves one segment and the binary lines, at most 63 units, which ``make logic`` on commit 29f659c checked on every channel at the four segment boundaries from -33 to 64 (62 cases, none failed).
   * - L5
     - The 1 UI integrating window sees a quarter to a half of the sampled eye's worst case on the long channel, and first-cut codes chosen on the sampled CTLE output lie one to three codes below the slicer's optimum.
     - serious
     - Codes and the clock delay are chosen on the model's slicer-referred eye through hs(t).
     - drupa4.model (``distortion.choose`` and ``common_delay`` on the slicer-referred eye; tests/test_model.py: boxcar hand computation and agreement with the first-cut window). The lane bench measures the blocks at its corner, runs the model at the lane's clock delay and takes the codes that rx_ctrl trains on it, and prints ``eye_agreement_pct`` (row ``model_agreement``). ``make phase`` on the blocks measured at tt, ss and ff put the lane's one clock delay at 1655 ps. At the first-cut codes the model put the slicer-referred outer level at tt at 300.7 mV and the lane's middle slicer showed 298.0 mV (doc/failures.rst).
   * - L6
     - The low-side integrator tail is 55 mV into triode at ss with the DAC at its top code and 41 mV at slow and cold.
     - moderate
     - Integrator tail switches widened to 16 µm (the tail is still 44 mV into triode at the top code at ss and 34 mV at slow and cold). A tail keeps the vdsat of its gate voltage whatever its width, so integ_bias at about 2 µA/µm in bias, integ and dacbias was tried: it left 52 mV of margin at ss, but the integrator gain rose from 0.555 to 0.635 at tt and the clocked LSB fell to 1.55 to 1.80 mV at ss and ff, so it was taken back. A third attempt (tails W 2.3 µm L 0.35 µm, input pair W 26 µm) met the headroom at every corner on integ_op, but closed the model's long-route eye at ss to -40.0 mV and made 10 symbol errors in the lane at ss, so it was taken back too (doc/failures.rst). Open.
     - bench ``integ_op``, rows ``integ_headroom`` at every corner and ``integ_headroom_crossed`` at -40 and 105 °C on ss and ff (both in signoff/pending).
   * - L7
     - A 4-to-15 decoder behind the code latch adds about 350 ps to a latch path of about 350 ps at ss, so on a -1 to 0 step one segment moves about 200 ps into the window and the first window is off by about 13 LSB.
     - serious
     - The decoder sits in rx_ctrl, ahead of the latches, and all 20 lines pass through equal latches in the tdac (a transmission gate and an inverter), transparent while ck is low. At ss a line reaches both switch gates 125 ps after its edge.
     - bench ``retime`` at every corner: rows ``retime_window_*`` (-1 to 0 with its segment line 200 ps ahead of its binary lines) and ``retime_segment_window_*`` (31 to 32 with its six changing lines spread over 250 ps). rx_ctrl decodes each code ahead of its clk250 flip-flops and drives all 20 lines of a channel straight from them, with no logic after the register (rtl/rx_ctrl_tdac.sv). ``make logic`` on commit 29f659c compared the lines of every channel with the decode of its CODE register and read every line set back as 32 units a segment plus the binary units, refusing one that is not a thermometer (62 cases, none failed). ``make smoke`` on the same commit trained rx_ctrl around a behavioural front end that reads the lines the same way, and found no segment line set that was not a thermometer.
   * - L8
     - The threshold at code k is k + 1/2 LSB, so a limit of ±33 codes trims -32 to +33 LSB, and at ss a -64 mV offset needs every unit of margin.
     - serious
     - The trim limit is applied as -(TRIMLIM + 1) to +TRIMLIM, and the unit current is set by 3 dacbias mirror units against a 37-unit reference in each tdac (1/111 of the replica difference).
     - bench ``offset`` (trim search over -34 to +33 with both end codes tried); tests/test_offset.py (64 mV trimmed at 1.94 mV, 80 mV flagged at 2.28 mV, both signs); the logic bench's trim cases; bench ``dac`` (``dac_lsb``).
   * - L9
     - The lane costs about 5 CPU seconds a bit, and a segmented DAC doubles its device lines, so a lane bench that repeats the block measurements would pass its minutes, and clocked bisection of every boundary in every mismatch sample would take hours.
     - serious
     - Each bench prints its own CPU seconds; the dac mismatch samples use one static operating point for boundary steps and reversals and clocked bisection at ±1 and ±33 only; the lane's step control was measured against a run at the earlier settings.
     - ``cpu_s`` of every bench in report.json of each sign-off run.
   * - T1
     - The slicer took in input for about 1.26 UI. The reset was released from the opposite clock pin about 40 ps before the tails turned on, the pair charged its floating sources outside the window, and the DAC stayed connected until after the StrongARM clock. hs(t) at ss was 0.7 to 0.9 /ns in the first 105 ps after the CK pin and 2.6 to 3.6 /ns around the window's end against 1.2 to 1.35 /ns mid-window, which gave a precursor of 0.102 and closed the model's worst-case eye at ss (-26.7 mV).
     - serious
     - The integrator's tails conduct all the time. The pair's drains and the DAC cascode's drains share a summing node a side, steered onto the integrating node while the local ckb is low and to vdd through a spill switch on ckd, one stage later, otherwise. Both window edges come from ck_e through the integrator's own inverter, the source short and the tail switches are gone, a gate-to-summing-node capacitor cancels the pair's gain peaking at the edges, the reset is released from pre_e ahead of the window, and the StrongARM fires after the steering switches open.
     - hs(t) in the block measurement at every corner, rows ``aperture_integral`` and ``aperture_outside`` on the model bench; the model's worst-case eye at ss at the lane's delay; bench ``lane`` at ss; doc/plots/aperture.png.
   * - T2
     - At ss the short route's outer level lies beyond the clamp of the code range at the over-equalising coarse codes, Lt sits at the clamp with every vote +1, the level never settles and SCAN times out into FAIL.
     - serious
     - A level that sits at the clamp as a window of 16 updates begins, and whose votes in that window push it out by more than the 8 steps a settled level may drift, ends that code's acquisition. In SCAN the code is scored closed (EYE reads -1) and the scan moves on; in LEVEL the sequence goes on to SCAN. A run of 16 outward updates, the first form, never came where a straddling cloud sent a few inward votes each PRBS7 period, and SCAN timed out at ss on the lean tdac's blocks.
     - logic bench cases with the short route's outer level beyond the clamp at the coarse codes above the best, which reaches ADAPT at the best code, and with the outer clouds straddling the clamp (``test_short_route_level_straddling_the_clamp``); bench ``model`` at ss on the short route.
   * - T3
     - The model's DAC was linear while the transistors' was not (at ss the top code reached 517.8 mV against 475 mV for 255 LSB), and rx_ctrl interpolated its thresholds in code space, missing the voltage midpoints by about 11 mV on the short route at ss.
     - serious
     - The block measurement bisects the clocked thresholds at -256, -33, 33 and 255 and fits an LSB and a cubic term, which the model's threshold and the settling rows use. rx_ctrl maps its levels through k(1 + c k²) with c in a signed CUBIC register and places the thresholds at the voltage midpoints. On the steered integrator the transfer is nearly linear (cubic -1.9e-7, -3.9e-7 and -6.8e-8 per code² at tt, ss and ff).
     - tests/test_model.py (threshold at code 255 equals the measured span); logic bench cases at each corner's cubic; rows ``train_settle_words`` and ``train_settle_error`` at every corner.
   * - T4
     - The sign-off run took 91 to 97 minutes and 523 CPU minutes on 8 cores.
     - serious
     - The tdac's decoder moved to rx_ctrl, and a tdac keeps its units, steering switches and 20 line latches of a transmission gate and an inverter: 143 transistors against 357, so a slicer channel has 192 transistors against 406. The lane bench at tt (``signoff sim signoff/drupa4.toml lane --corner tt`` on commit 5358d41) still took 37.6 CPU minutes, 17.7 of them measuring the blocks, against 37.7 before, while its largest ngspice process peaked at 2.35 GB against about 4 GB. The removed devices sat at static nodes in the lane, and why they cost so little time was not measured. integ_op and the dac bench's clocked decks take the lane's gear, KLU, step and charge tolerance, retime and the offset benches take KLU on their own step, a dac_mismatch sample runs as one transient, and the lane's transient runs at reltol 2e-3. The circuit fault clkbuf_late_window is aimed at clock_insertion, a row of the clock window bench (a 7.5 ns transient of rx_afe, about 4 CPU minutes at tt), in place of model_phase_drift, which stays a row of the model bench. The sign-off run on a clean clone of commit 2fe33f0 took 54 min 28 s and about 305 CPU minutes: lane 108.4, model 65.7, offset 33.1, dac_mismatch 26.8, dac 13.7, logic 11.0, clock_window 7.8, offset_sending 7.6, retime 4.5 and integ_op 1.8, and the lane's training and transient took 2.75 to 3.15 CPU seconds a bit. Every simulator now holds a run slot of drupa4/cores.py, one a core, served by rank with the lane bench first and its hs(t) session and transient on three slots beyond the cores, pytest runs under pytest-xdist, the logic bench runs each long case as a simulation of its own, the cocotb benches read the simulator's bit strings and reuse their buffers, and the block measurement starts the end codes' staircases where the lean tdac puts them. Whole runs on clean clones then took 35 min 41 s (commit 9236a32, before the training fix at ss), 40 min 8 s and 43 min 21 s (commit 37e211c) and 42 min 9 s (commit 1d807c3), with the benches and faults at 256 to 280 CPU minutes. The block measurement that the lane and model benches each make (16 to 19 CPU minutes a corner, the hs(t) session 9 to 11.5 of it), the lane transients and the 48 mismatch samples are most of that work, and with every core busy it keeps the rows' check above about 33 minutes.
     - ``cpu_s`` of every bench in the sign-off run; the table in README.md. The CI of the landing of commit 1ff7a5e took 35 minutes, and the clean-clone sign-off run of commit 9d527e2, with every slicer bench on the quad and the clock window bench at three corners, took 30 min 53 s and 213 CPU minutes with the faults on this page's machine.
   * - T5
     - aperture_points counted the offsets tried, always 16, and an offset whose bisection never flipped was set to zero sensitivity.
     - serious
     - An offset counts when its search flips, in either sign, and is halved to the bench's resolution, or when it stays quiet at ±1 V in both signs, which bounds it below a printed floor; such a cell counts at its floor in the outside share. The cell grid is placed on the local clock's window read in the deck's warm-up cycles.
     - tests/test_blocks.py (a search that never flips lowers the count to 15, a negative cell, a cell quiet in both signs); rows ``aperture_points``, ``aperture_integral`` and ``aperture_outside``.
   * - T6
     - The model's pulse was taken on a 40 ns span over a 25 MHz grid, while the ladders have time constants near 50 ns, and the response below the first ac point was held at the real part of the 5 MHz point with the coupling capacitors in place.
     - serious
     - The pulse is summed on 400 ns over a 1 MHz grid, with the coupling held open and the response at 1 kHz as its low end. Doubling the span moves the worst-case eye by at most 0.01 mV on the blocks of every corner, and the model prints the span and the eye on 40 ns beside it.
     - tests/test_model.py (span doubled on the ss blocks of tests/cases/span_ss.json); the pulse check below 25 MHz.
   * - W1
     - The threshold arithmetic of rx_ctrl, mapped on the slow Liberty, arrived at 34.2 ns on its midpoint path against 7.2 ns required on clk125, through five transfer units of about 1,400 cells each and 21-bit ripple chains.
     - serious
     - One transfer unit serves every threshold map, two maps at a time with each bit over two clocks and its increment registered, so a pass takes about 120 clocks. The sum, the third, the midpoints, the magnitude and the target are registered in stages, while the threshold outputs still follow the levels on the next clock, because an output pipeline moved the trained codes (doc/failures.rst). The half spacing, the level clamp, the transfer unit's compare, the scan's eye comparison and the PRBS checker's count were shortened too. ``make timing`` (synthesis as the stock flow's synth step does it with flow/config.mk, then OpenSTA with flow/rx_ctrl.sdc, clk250 at 4 ns, clk125 derived, 5% derate) reads 17,140 cells, -8.181 ns of setup slack at ss with 1255 failing endpoints and +0.854 ns at ff, and hold +0.587 and +0.182 ns (commit 2bc6d63). The slow corner is still open: ABC's speed script maps every sum as a ripple chain of about 0.35 to 0.9 ns a bit, and the paths left are the levels' next values into the half spacing, the transfer unit's registers and the pass's product stages.
     - ``make timing`` and tests/test_timing.py (a real synthesis at ss in pytest); the flow rows (``flow``, pending); rows ``train_settle_words`` and ``train_settle_error``.
   * - W2
     - clk125 was a divider register's output, which clocks 1,656 of 1,860 flops; a generated clock there stops the flow's tree builder, and without one 89% of the logic is untimed.
     - serious
     - The divider drives rx_ctrl_clock_buffer, a plain assign in simulation and a kept sky130_fd_sc_hd__clkbuf_4 in synthesis, and flow/rx_ctrl.sdc declares clk125 on that cell's output with clk250 as master. The divider's own feedback, which read -1.383 ns of hold slack at ff as data of a clock on its output, is timed as a plain clk250 path.
     - ``make timing`` prints the unconstrained endpoints (0 at ss and ff) and tests/test_timing.py requires the kept buffer in the netlist and no unconstrained endpoint.
   * - W3
     - Neither circuit fault moved a row of the model: clkbuf_late_window failed clock_insertion, a transistor row, and the CTLE fault is aimed at the ctle bench.
     - serious
     - The clock window bench also runs the model on what it measures at its corner: each channel's hs(t) a boxcar of unit area between its integrator's local clock edges from the deck, the channel and every CTLE code's ac from the same ac deck as the block measurements. The row model_window_eye holds the worst-case slicer-referred eye open at the best code and delay within 50 ps of the lane's delay, at every corner, and clkbuf_late_window is aimed at it.
     - row ``model_window_eye``; tests/test_window_eye.py; the faults check of every sign-off run.
   * - W4
     - Nothing held the steering switches open before the StrongARM clock; some 20 ps separated them with no wire load on ckb and ckd.
     - moderate
     - Estimated wire loads of a drawn quad on ckb (10 fF), ckd (6 fF) and each summing node (6 fF) in integ. They took the margin to 7.7 ps at tt and 8.0 ps at ss, so the steering inverter's pfet went from 20 to 28 µm and its nfet from 8 to 12 µm, and clkbuf's pre-driver and driver are 1.3 times wider to keep the hs(t) centroid in place.
     - rows ``steering_margin`` (tt) and ``steering_margin_slow`` (ss) of the clock window bench, at least 10 ps; tests/test_clock_window.py.
   * - W5
     - spice/slicer.spice instantiated integ, strongarm and srlatch directly, so the offset, dac, retime and integ_op benches and the model's DAC transfer would never have read the drawn quad.
     - moderate
     - The benches' channel is the cell quad_channel (spice/quad_channel.spice): its tdac, then the cell quad with the mid channel driven, then three idle channels held at hi +124, lo -125 and err +186 codes by mirror units on a shared reference, with the tdac's switches, junctions and clock load, so the quad sees the lane's codes and loads. Every slicer bench and blocks.dac_search build on it, and once the quad has a layout key they read its extraction. The one-channel cell slicer stays for the hs(t) deck. The new draws of the tdac put one ff mismatch sample's midscale carry at 4.462 mV, and the tdac's pass nfets were widened to 0.66 µm with a 2.52 µm ckb pull-down to take back the latch's kick (3.961 mV at that sample, with the retime rows met), but the same sample at ss still steps 4.094 mV, and dac_mismatch_boundary_step stays open there. The nominal-device offset of each channel of the drawn quad is still to come with the layout.
     - tests/test_slicer_deck.py (the driven channel on the quad's mid ports, the idle channels' units, switches and clock load, the probes); every slicer bench in the sign-off run; ``quad_layout`` (pending).
   * - W6
     - The level clamp ignored the error slicer's trim: with a trim of +20 codes and a short-route level at 240 codes the code saturated, the level ran to the clamp and the scan scored a usable code closed.
     - moderate
     - The top level clamps at 255 less a positive trim and the bottom at 256 less the size of a negative one, and the clamp detection watches those limits.
     - logic bench case ``test_short_route_level_at_240_codes_with_error_trims`` and the beyond-clamp and straddling cases with error trims of +20 and -20 codes; on rx_ctrl of commit 1ff7a5e all six runs of the 240-code case fail.
   * - W7
     - The lane bench printed the model's eye at the model's own best code, not at the code that rx_ctrl trained, and ber_slow was taken at the model's own best delay.
     - moderate
     - The model bench trains the long route at the lane's delay and takes ber_exponent there at the trained code; both benches print the eye and BER exponent at the trained code beside the model's own best code. The review's figures also led to a fault in the model: every CTLE code was sampled on the time axis of code 15, up to 17 ps late, and each code now keeps its own. ``make phase`` then moved the lane's delay from 1676 to 1665 ps. Why the scan can train one to two codes above the worst-case best is in doc/failures.rst.
     - tests/test_model.py (two codes that differ only by 20 ps of delay peak 20 ps apart); the lane and model benches' printed figures; row ``ber_slow`` (stretch).

Minor points
------------

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Point
     - Fix
     - Covered by
   * - The middle slicer is read on Gray msb, not lsb.
     - decoder drives msb from t_mid.
     - bench ``lane``: ``err_mismatches`` and the symbol comparison.
   * - The board's AC coupling charges through VTT in milliseconds at power-up.
     - The datasheet gives the wait before the start bit.
     - not built (``datasheet``).
   * - The trim-limit argument holds only for an LSB between 1.94 and 2.42 mV.
     - The dac benches print the clocked LSB; the logic bench's trim cases use each corner's LSB.
     - bench ``dac_mismatch`` (rows ``dac_mismatch_lsb_low`` and ``dac_mismatch_lsb_high``); logic bench cases ``test_trim_flags_80mv`` and ``test_trim_passes_64mv`` in both signs at LSBs of 2.06, 2.17 and 2.28 mV.
   * - ADAPT starts from the levels SCAN found for the chosen code.
     - Written into the sequencer (rtl/rx_ctrl_seq.sv).
     - logic bench bring-up cases on every parameter set.
   * - The CTLE-output eye is taken at the window centre referred to the CK pin.
     - drupa4.eye samples at the centre of each integrating window, between the rising and falling crossings of its phase's local clock (ck_e, ck_o), which lies one clkbuf insertion after the pin's half period.
     - tests/test_eye.py; bench ``lane``.
   * - Code 0 gives +1 unit (half an LSB), which the first-cut rounding ignores.
     - The model takes the threshold of code k as the code-0 threshold plus k LSB.
     - tests/test_model.py (``latch.threshold``); the front end of the logic bench.
   * - All slicers at ff show a common shift of about +20 mV.
     - No shift exists. An isolated slicer at code 0 flips at +1.0 mV at ff, the front end has no DC offset, and the lane's outer thresholds referred to the window-averaged input centre within +1.2 to +4.2 mV; the estimate came from fitting against the CTLE output at the window centre.
     - benches/blocks/tdac_threshold.py at ff, code 0; the lane at ff.
   * - Reset starts about 50 ps after the StrongARM clock, while 0.5 mV takes up to 331 ps to resolve at ss.
     - With the reset 124 ps after sa at ss (the lane's 74 ps plus 50 ps) the flip point stays inside the 0.1 mV band in which decisions alternate (1.087 mV with the reset 40 ps after sa, 0.97 to 1.05 mV at 124 ps), so the StrongARM has decided before the reset.
     - benches/blocks/slicer_decision.py --reset-delay-ps.
   * - The termination is 50.1 Ω at tt, 58.6 Ω at ss and 42.2 Ω at ff, untrimmed.
     - Stated in the datasheet.
     - not built (``datasheet``).
   * - The lane costs about 5 CPU seconds a bit.
     - See L9.
     - ``cpu_s`` of the lane.

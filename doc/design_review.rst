Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the requirements and working concrete cases through it by hand and in short Python calculations. No circuit was simulated in the review. A second reading of the plan found three more cases (D1 to D3). Each finding is listed with the case that fails, its severity, the fix taken into the plan, and the test or run that covers it. A bench that does not exist yet is named with its key in ``signoff/pending``.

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
     - benches/clkbuf_timing.py and benches/clkbuf_loaded.py (insertion and drift at each corner); the lane at ss and ff in every sign-off run. The hs(t) centroid against the bench clock waits for the model bench (``model_bench``).
   * - R2
     - A fixed reference current into poly loads spreads the CTLE output common mode by 0.4 V over the corners, which compresses the outer levels at ss and pushes the integrator pair into triode at ff.
     - serious
     - k·VDD/R_poly bias for the CTLE and integrator tails, holding the CTLE output at 0.62 VDD.
     - bench ``ctle`` prints ``out_cm_v`` and ``level_ratio`` at every corner; benches/integ_op.py (Vds - Vdsat of every pair and tail at ss and ff).
   * - R3
     - At an integrator gain of 1 the droop with the DAC's constant current is at least 0.64 V, the pair reaches triode at ff and the top DAC codes take 98% of the tail.
     - serious
     - Gain about 0.6 (about 280 fF a side), tail at least 1.0 V × Gm, span ±540 mV nominal with an LSB of 2.11 mV, trim limit 33 codes.
     - benches/integ_op.py at ss and ff; the DAC rows wait for the dac bench (``dac_bench``).
   * - R4
     - Whole-code sign-sign tracking on levels spread ±50 mV by ISI wanders 5 to 8 mV rms and peaks at 19 mV.
     - serious
     - Lt and Lb carry four fractional bits; whole-code steps acquire, 1/16-code steps track in ADAPT.
     - not built: the tracker's unit test and the model rows (``logic``, ``model_bench``).
   * - R5
     - Linear eye scans over eight codes take about 130,000 word clocks against a budget of 8,000.
     - serious
     - Settling counted from the start bit, a coarse-to-fine scan of about six codes, edge bisection with a 16-word dwell, state budgets.
     - not built: words per state from the model bench, cocotb cases with the optimum at code 0 and code 15 (``model_bench``, ``logic``).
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
     - per-bench times in report.json of each sign-off run; the logic bench waits (``logic``).
   * - R9
     - A switch across the slicer inputs passes 10 to 20% of a far end that is sending, and the trim can then stop anywhere in ±15 mV.
     - serious
     - short_en also mutes the CTLE by steering its tail current into a dummy pair on the main source nodes, whose gates are pulled to VDD while muted, so the output common mode and load stay as in operation.
     - benches/ctle_mute.sp (mute ratio and output common mode); the TRIM case with the far end sending waits for the logic bench (``logic``) and the offset bench (``offset_bench``).
   * - R10
     - The operating point charges the coupling capacitors to the first transmitted level, and the whole run stays shifted by up to 500 mV.
     - moderate
     - The bench transmitter holds 0 V differential until the preamble.
     - bench ``lane`` prints ``pad_mean_mv`` over the preamble; tests/test_transmitter.py.
   * - R11
     - Time-outs on RESET and ADAPT raise a false flag on a trained link.
     - moderate
     - Time-outs on TRIM, LEVEL and SCAN only.
     - not built: cocotb cases for ADAPT at ten times the longest time-out and for start held low (``logic``).
   * - R12
     - Eyes compared at the CTLE output never test hs(t), the window or the DAC.
     - moderate
     - The agreement row compares slicer-referred eyes from the integrating-node difference at the StrongARM edge.
     - not built: ``eye_agreement_pct`` and a planted clkbuf fault (``model_bench``, ``fault_circuit_model``).
   * - R13
     - Sign and magnitude steering at constant total current moves the differential in two-unit steps.
     - moderate
     - The two's complement code with its sign bit inverted steers 511 offset-binary units.
     - benches/tdac_threshold.py (threshold by bisection at spot codes); the step and reversal figures wait for the dac bench (``dac_bench``).
   * - D1
     - Code bits reach the DAC unretimed. A threshold step from -1 to 0 flips all nine bits, and with the sign bit 200 ps early the DAC sits at full scale for 40% of a window, about 216 mV, against inner levels of 83 to 133 mV.
     - serious
     - The nine bits are latched inside each tdac, transparent only while its channel resets.
     - bench ``retime`` at every corner, rows ``retime_window_decision`` and ``retime_window_held`` of signoff/drupa4.toml (a -1 to 0 step with the sign bit 200 ps early inside a window, against the same step in the reset half).
   * - D2
     - A static DAC sweep of matched devices can't see a reversal at a major carry: at 4% unit mismatch the step from -1 to 0 has a sigma of about 0.9 LSB.
     - moderate
     - The dac bench bisects the clocked threshold on both sides of each major carry in the mismatch samples and fails on a reversal or a step above 4 mV.
     - not built (``dac_bench``).
   * - D3
     - The lane simulates the schematic quad, so the long-channel row could pass on a circuit that the extracted quad would fail.
     - serious
     - Once the quad is drawn it is listed as a cell with its layout key in the lane's configuration, and the lane fails when the quad is not the extracted one.
     - not built (``quad_layout``).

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
     - The dac bench prints the LSB at each corner; the cocotb cases use each corner's LSB.
     - not built (``dac_bench``, ``logic``).
   * - ADAPT starts from the levels SCAN found for the chosen code.
     - Written into the sequencer.
     - not built (``logic``).
   * - The CTLE-output eye is taken at the window centre referred to the CK pin.
     - drupa4.eye samples there.
     - tests/test_eye.py; bench ``lane``.

# drupa4

drupa4 is a 2 GBd PAM4 receiver (4 Gb/s) on SKY130, delivered as IP for accelerator chips that link to each other over a board route or a short cable. It takes the differential pad through a poly termination and a one-stage CTLE with a 4-bit boost code into eight current-integrating slicer channels clocked at half rate (1 GHz), and hands a 32-bit word to the logic at 125 MHz. Each slicer channel integrates its input for one UI onto MIM capacitors, with its threshold and offset trim injected as a signed current into the integrating node by a 9-bit DAC, and a StrongARM and an SR latch take the decision. The channel's aperture is characterised by its sensitivity function hs(t), as in the latch model of *Low-power design techniques for high-speed serial links* (slides 40 to 42). The supply is 1.8 V ±5% and the range is -40 to 105 °C.

```
 bench TX (50 ohm, 60 ps, 200 fF) -- 100 nF -- channel (short 2 dB / long 8 dB at 1 GHz)
      |
 padp/padn -> rx_term (2 x 50 ohm to VTT) -> ctle (4-bit boost, mute on short_en)
                                               |
                  +----------------------------+----------------------------+
                  | even quad (CK high)                odd quad (CKB high)  |
                  |  3 data + 1 error slicer:          same                 |
                  |  integ + tdac -> strongarm -> srlatch                   |
                  |  decoder (3 -> 2 Gray bits)        decoder              |
                  |  demux4 (TSPC, 1 GHz -> 250 MHz)   demux4               |
                  +---------------------------------------------------------+
 ck/ckb (1 GHz) -> clkbuf -> ck, sa, rst per phase, clk250, ld_e, ld_o
 iref -> bias (k VDD/R), dacbias (replica of the integrator pair)
 data_e[7:0], data_o[7:0], err_e, err_o, clk250 -> rx_ctrl (SystemVerilog): trim, level, CTLE scan, adapt,
        PRBS7/15 checker, registers, word[31:0] at 125 MHz -> ctle code, short_en, and for each of
        the eight DACs 15 thermometer segments and 5 binary lines of its 9-bit code
```

## Results

Every figure below comes from the schematic (hand-written SPICE of every block with estimated wire loads, no layout yet) in ngspice 45, in the whole sign-off run on a clean clone of commit 9d527e2 (`bash .ci/run` with an empty HOME, 8 cores), on the slicer whose integrator steers its pair and DAC currents onto the integrating nodes on one local clock, with tails of W/L 44 on a local diode, and whose tdac latches the 20 lines that rx_ctrl decodes. Every slicer bench (offset, offset_sending, dac, dac_mismatch, retime, integ_op) and the model's DAC transfer read their channel from the quad: the cell quad_channel holds the tdac, the quad with its mid channel driven, and three idle channels held at codes near the lane's by mirror units. The lane bench measures the blocks at its corner, runs the model at the lane's one clock delay of 1665 ps, trains rx_ctrl on it in Icarus, and runs the whole receiver on transistors with the codes that rx_ctrl settled on. The clock delay runs from a symbol's launch at the transmitter (the start of its 60 ps edge at the source) to the centre of that symbol's integrating window at the clock pin, so the clock that opens the window (CK or CKB) rises through mid-supply at its source half a UI earlier, 1415 ps after the launch at the long route's 1665 ps. The rows of the model bench other than aperture_points, aperture_integral and aperture_outside, and model_window_eye of the clock window bench, are figures of the model, built in the same run on blocks measured on the schematic. 127 symbols (254 bits) are compared at each corner, so a count of zero proves no low error rate. Mismatch rows hold the worst of eight fixed-seed samples. The clock window bench runs at every corner for model_window_eye, and its other rows are bounded at tt and ss only.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| symbol errors, long channel (prbs_typical at tt, long_errors) | 0 | 0 | 0 | 0 | prbs_typical met; long_errors met on the schematic quad |
| symbols compared (long_symbols) | at least 127 | 127 | 127 | 127 | met |
| trained codes of the lane: CTLE; hi/mid/lo of the even phase | | 6; 114/-2/-116 | 5; 126/0/-124 | 9; 107/-2/-110 | printed |
| inner eye at the slicer input, lane against model (model_agreement) | at most 20% | 3.5% (207.3 against 200.4 mV) | 3.3% (215.3 against 208.5 mV) | 4.8% (169.8 against 162.0 mV) | met |
| worst CTLE-output eye height at the window centre, long channel (eye_height_slow) | at least 45 mV at ss | 152.6 mV | 188.1 mV | 106.0 mV | met |
| worst CTLE-output eye width, long channel (eye_width_slow) | at least 0.3 UI at ss | 0.66 UI | 0.58 UI | 0.70 UI | met |
| energy per bit (energy_typical) | at most 16 pJ/bit at tt | 7.39 | 6.23 | 8.84 | met |
| pad differential mean over the preamble | within ±5 mV | -0.79 mV | -0.88 mV | -0.72 mV | printed |
| model's worst-case slicer-referred eye and BER exponent at the lane's 1665 ps, at the code rx_ctrl trained (model, on the lane bench's block measurements) | | 57.4 mV, 74.7 (code 6) | 45.4 mV, 55.9 (code 5) | 34.3 mV, 47.9 (code 9) | printed |
| the same at the model's own best code at 1665 ps | | 60.2 mV, 82.8 (code 5) | 45.4 mV, 55.9 (code 5) | 63.5 mV, 88.1 (code 7) | printed |
| DAC span at the slicer input, top and bottom code (dac_span_pos, dac_span_neg) | at least 480 mV | 562.4, 567.1 mV | 577.9, 581.4 mV | 556.9, 560.8 mV | met |
| largest DAC step (dac_step) and reversals (dac_monotonic) | at most 4 mV, 0 | 2.23 mV, 0 | 2.36 mV, 0 | 2.58 mV, 0 | met |
| clocked DAC LSB (dac_lsb) | 1.94 to 2.42 mV | 2.202 mV | 2.272 mV | 2.191 mV | met |
| CTLE boost at 1 GHz, top code (ctle_boost_top) | at least 7 dB at ss | 11.31 dB | 11.08 dB | 10.75 dB | met |
| CTLE boost at 1 GHz, code 0 (ctle_boost_low) | at most 2 dB at ss | -0.99 dB | -1.11 dB | -0.86 dB | met |
| CTLE output common mode (ctle_output_cm) | 1.06 to 1.17 V | 1.117 V | 1.064 V | 1.165 V | met |
| CTLE outer-to-inner level ratio (ctle_level_ratio) | 2.9 to 3.1 | 3.014 | 3.034 | 2.971 | met |
| offset after trim, worst of 8 samples (offset_residual) | at most 8 mV | 2.77 mV | 2.22 mV | 4.66 mV | met |
| offset before trim, worst of 8 samples (offset_pretrim, stretch) | at most 64 mV | 27.7 mV | 32.8 mV | 27.5 mV | printed |
| offset after a trim with the far end sending (offset_sending_residual) | at most 8 mV | 0.60 mV | 1.07 mV | 1.22 mV | met |
| decisions changed and held difference after skewed -1 to 0 and 31 to 32 steps (retime_window_decision, retime_window_held, retime_segment_window_decision, retime_segment_window_held) | 0, 0.5 mV | 0, 0.001 mV | 0, 0.001 mV | 0, 0.003 mV | met |
| threshold error, first window after -1 to 0 (retime_sign_step_error) | at most 1 LSB | 0.93 | 0.85 | 0.30 | met |
| threshold error, first window after 31 to 32 (retime_segment_step_error) | at most 1 LSB | 0.36 | 0.61 | 0.19 | met |
| threshold error, 16th window after 0 to 32 (retime_wide_step_settled) | at most 1 LSB | 0.004 | 0.008 | 0.004 | met |
| integrator headroom, worst Vds - Vdsat (integ_headroom) | at least 15 mV | 85.3 mV | 27.7 mV | 167.0 mV | met |
| integrator headroom at the other temperature (integ_headroom_crossed at ss, integ_headroom_hot at ff) | at least 15 mV | | 17.5 mV (-40 °C) | 167.7 mV (105 °C) | met |
| hs(t) offsets bisected on transistors, converged or bounded (aperture_points) | at least 16 | 16 | 16 | 16 | met |
| integral of hs(t) (aperture_integral) | 0.97 to 1.03 | 0.994 | 1.000 | 0.999 | met |
| part of the hs(t) integral outside the steering window (aperture_outside) | at most 0.05 | 0.029 | 0.049 | 0.014 | met |
| word clocks from the start bit until every trained threshold stays within 8 mV, both routes (train_settle_words) | at most 8000 | 3834 | 4053 | 3721 | met |
| largest threshold error after settling, both routes (train_settle_error) | at most 8 mV | 7.84 mV | 7.84 mV | 7.80 mV | met |
| estimated BER exponent, long channel, at the lane's delay and the trained code (ber_slow, stretch) | at least 12 at ss | | 55.9 | | printed |
| model's best clock delay on the long route less the lane's 1665 ps (model_phase_drift) | within ±50 ps | -17 ps | 12 ps | -41 ps | met |
| clkbuf's insertion under rx_afe's loads, centre of ck_e and ck_o high after the centre of the pin's high half, later phase (clock_insertion, clock_insertion_slow) | at most 100 ps at tt, 145 ps at ss | 81.0 ps | 97.1 ps | 63.1 ps | met |
| StrongARM clock rise less the latest local steering clock rise of the same phase (steering_margin, steering_margin_slow) | at least 10 ps at tt and ss | 11.69 ps | 12.91 ps | 10.53 ps | met |
| centre of the latest of the eight integrating windows after the centre of its pin's high half (clock_window.window_lag_ps) | | 107.6 ps | 131.3 ps | 81.9 ps | printed |
| model's worst-case eye through boxcar windows between the measured local clock edges, best code and delay within 50 ps of 1665 ps (model_window_eye, model on the clock window bench's transistor measurements) | at least 0 mV | 62.3 mV (code 7, 1627 ps) | 21.3 mV (code 5, 1666 ps) | 75.5 mV (code 9, 1616 ps) | met |
| largest boundary step, 8 mismatch samples (dac_mismatch_boundary_step) | at most 4 mV | 3.652 mV | **4.094 mV** | 3.961 mV | open at ss |
| reversals, 8 mismatch samples (dac_mismatch_reversals) | 0 | 0 | 0 | 0 | met |
| clocked LSB, 8 mismatch samples (dac_mismatch_lsb_low, dac_mismatch_lsb_high) | 1.94 to 2.42 mV | 2.114 to 2.291 mV | 2.182 to 2.352 mV | 2.089 to 2.291 mV | met |
| failed cases of the logic bench (logic_failures) | 0 | 0 | | | met |
| cases run by the logic bench (logic_cases) | at least 4 | 86 | | | met |
| short channel loss at 1 GHz (channel_short_loss) | 1.9 to 2.1 dB | 2.00 dB | | | met |
| long channel loss at 1 GHz (channel_long_loss) | 7.8 to 8.2 dB | 8.00 dB | | | met |

The integrator's pair and DAC cascode share a summing node a side, which a switch on the local clock ckb steers onto the integrating node during the window and a spill switch on ckd, one stage later, steers to vdd otherwise. The tails conduct all the time, so no node of the pair floats, and hs(t) is now a one-UI window between the local clock's edges (doc/plots/aperture.png, `python3 -m drupa4.plots aperture "steered@2ef1bb1=FOLDER/blocks.json" ... doc/plots/aperture.json`, where FOLDER is each model bench run's folder, beside the curves of the switched-tail integrator). The model's worst-case eye on the long route at ss, on the converged 400 ns span, went from -61.3 mV on the switched-tail integrator (-58.7 mV on 40 ns) to 50.3 mV at its own best delay (53.4 mV on 40 ns, model bench on commit 2ef1bb1) and 40.3 mV at the lane's 1676 ps (lane bench at ss on commit 4a5bdde).

The lane's CTLE-output eye is taken at the centre of each integrating window, between the rising and falling crossings of its phase's local clock. The lane bench measures it there at every corner, so the eye heights and widths in the table are the lane runs' own figures; why an earlier bench that sampled half a UI after each clock pin's edge misread the eye at ss is in doc/failures.rst. `make phase` chooses the lane's delay among the delays within 45 ps of every corner's own best, so that model_phase_drift keeps 5 ps for the spread of a new hs(t) bisection. Its 1665 ps come from the block measurements of commit 1ff7a5e once the model sampled each CTLE code on its own time axis (doc/failures.rst), and the trained codes moved with that fix and with the integrator's new tails.

The logic bench runs rx_ctrl in Icarus around the model's seeded front end, on six parameter sets that tests/cases/synthetic_blocks.py writes from closed-form block figures (`make frontend-synthetic`, written again once the model kept each CTLE code on its own time axis), so its figures come from the model on synthetic inputs. Eight of its 86 cases are listed misses that it prints, among them the threshold placement at the reset value of the CUBIC register, which lands 2.11 mV from the voltage midpoint at ss and 2.97 mV at ff against the 2 mV of the case, and the scan at a near tie on the long route's sets at tt and ss, where the code it takes has a worst-case eye 1.4% below the optimum's. The planted fault ``logic_level_sign`` (the top level's sign-sign update inverted) must raise logic_failures, and ``clkbuf_late_window`` (two more inverters ahead of each clock driver in clkbuf) must break model_window_eye, the model's worst-case eye through the integrating windows that the clock window bench measures on transistors, at every corner. In the faults check of the run above the patched copy read -82.6, -148.1 and -38.6 mV at tt, ss and ff, with the latest window 251.6, 312.8 and 195.6 ps after the pins against 107.6, 131.3 and 81.9 ps without the fault (schematic). The flow rows stand in signoff/pending with every other open item and its reason.

The cost of each bench in that run is under Sign-off run time below. The slicer benches' step options were compared with the earlier ones in `signoff sim` runs at tt (doc/failures.rst). The lane's transient runs at reltol 2e-3 since commit 8474d04. On the tt lane trained on the blocks of a model bench run of commit dd8b01a (`python3 benches/lane.py --corner tt --blocks FILE`, schematic) it made no symbol error, read 149.1 mV and 0.675 UI, 6.902 pJ/bit and an inner eye of 190.4 mV, against 149.4 mV, 0.676 UI, 6.900 pJ/bit and 190.5 mV at reltol 1e-3 in the same setting, with 20% fewer time points (doc/failures.rst). Decks that hold a bank of eight slicer channels (the lane, the hs(t) deck and the clock window deck) take 1.9 to 2.4 GB each on the lean tdac, so they wait for one of the memory slots of drupa4/memory.py, six on a machine of 24 GB.

Runs outside sign-off, each from the schematic and each named with its command, are kept in doc/failures.rst, doc/design_review.rst and doc/crossed_corners.rst (`make crossed`, each block's shortest bench at the crossings of process, supply, temperature and passives that the sign-off corners miss).

Plots (schematic): the channel losses (doc/plots/channel_loss.png, `python3 -m drupa4.plots channel`), the long-channel eye at the CTLE output from `make lane` at tt on the first lane (doc/plots/eye_long_tt.png, `python3 -m drupa4.plots eye build/lane/tt`), the training of rx_ctrl on the model of the blocks measured at tt at the 1655 ps delay of the switched-tail integrator (doc/plots/training_long_tt.png, `python3 -m drupa4.plots training FOLDER`, where FOLDER is the lane bench's training folder), and hs(t) before and after the steered window (doc/plots/aperture.png).

## Timing of rx_ctrl

`make timing` synthesises rx_ctrl as the stock flow's synth step does it with flow/config.mk (no ABC pass inside synth, the Kogge-Stone carry map, ABC's speed script, no lpflow or probe cells), once on the slow Liberty (sky130_fd_sc_hd__ss_100C_1v60) and once on the fast one (sky130_fd_sc_hd__ff_n40C_1v95), and times each netlist in OpenSTA with flow/rx_ctrl.sdc: clk250 at 4 ns, clk125 generated on the kept clock buffer after the divider, the register port on clk125, a 5% derate and ideal clocks with no wire load. It ran outside sign-off on commit 2bc6d63, whose RTL is that of this page.

| corner | cells | worst setup slack | worst hold slack | failing setup endpoints | unconstrained endpoints |
|---|---|---|---|---|---|
| ss | 17,140 | -8.181 ns | +0.587 ns | 1255 | 0 |
| ff | 17,110 | +0.854 ns | +0.182 ns | 0 | 0 |

The slow corner is open. ABC's speed script maps every sum as a ripple chain at 0.35 to 0.9 ns a bit at ss, and the paths left are the levels' next values into the half spacing, the transfer unit's registers and the threshold pass's product stages (doc/failures.rst, "rx_ctrl timing after the repairs"). The flow rows stay in signoff/pending until the stock flow has routed rx_ctrl.

## Sign-off run time

The whole sign-off of this page ran on a clean clone of commit 9d527e2 with an empty HOME (`bash .ci/run`, 8 cores, 24 GB) in 30 min 53 s, against the aim of 40 minutes. Packages, the sizing tables and pytest (761 tests) took about 1.6 minutes, signoff reported 1476 s for the rows' check and 282 s for the planted faults' check, and the benches took 193.0 CPU minutes and the faults 20.3. The run ended in SIGNOFF OPEN, with every failed item on signoff/pending.

| bench | tt | ss | ff | CPU minutes in all |
|---|---|---|---|---|
| lane | 20.8 | 19.5 | 23.3 | 63.7 |
| model | 11.0 | 10.4 | 12.0 | 33.3 |
| dac_mismatch, 8 samples a corner | 9.0 | 9.1 | 10.9 | 29.0 |
| offset, 8 samples a corner | 8.2 | 7.6 | 6.8 | 22.6 |
| clock_window | 4.0 | 3.8 | 4.9 | 12.8 |
| retime | 3.1 | 3.1 | 3.0 | 9.2 |
| dac | 2.4 | 2.5 | 4.2 | 9.1 |
| offset_sending | 1.9 | 1.7 | 1.8 | 5.4 |
| logic (no corner) | 5.3 |  |  | 5.3 |
| integ_op (ss with its -40 C run, ff with its 105 C run) | 0.6 | 0.9 | 1.0 | 2.5 |
| faults clkbuf_late_window (clock_window at three corners) and logic_level_sign | | | | 20.3 |

Each figure is the bench's own `cpu_s` in that run, which counts its ngspice and Icarus children. The largest simulator process, sampled with ps every 5 s, was the hs(t) session at 2.43 GB. The slicer benches now simulate a quad and its three idle channels beside the driven one, which made them 1.5 to 2.7 times as costly as on a single channel when both ran at tt on the same machine (`signoff sim` on commit 4a94957 and on a copy of the single-channel benches, schematic: offset 6.03 against 3.41 CPU minutes, dac_mismatch 7.75 against 3.27, retime 2.20 against 0.82). CPU minutes differ between machines by a factor of about 2.3, so they are compared within one run: the landing of commit 1ff7a5e, before these changes, ran its CI in 35 minutes on another machine.

Every simulator holds one of the run slots of drupa4/cores.py while it runs (each ngspice batch deck, the hs(t) session, each sample's transient in the ngspice shared library and each Icarus run), and there are as many slots as cores unless DRUPA4_CORES says otherwise. A deck that needs a memory slot takes it before its run slot. A freed slot goes to the lane bench first, then to the model bench, then to the other benches, because the lane at each corner is the run's longest chain and simulators beyond the cores cost CPU time without finishing sooner. The lane bench's hs(t) session and transient do not wait at all: they may take one of three slots beyond the cores, and the other runs then wait until the simulators running fall back below the cores. `make test` builds the sizing tables and runs pytest under pytest-xdist with one simulator or worker a core, and the logic bench runs each long case as a simulation of its own.

## Use

From a fresh clone:

```
make lane      # blocks measured at tt, codes trained on the model, then the long channel on transistors (about an hour)
make lint      # rx_ctrl through Verilator -Wall and Yosys, failing on a latch or a combinational loop
make logic     # the cocotb bench of rx_ctrl around the model's front end
make crossed   # each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
make timing    # rx_ctrl synthesised as the stock flow's synth step does it and timed in OpenSTA at ss and ff
make test      # the tests and the sign-off run, as CI runs them
```

`make lane CORNER=ss` runs another corner. `make sizing` builds the gm/ID and delay tables into build/sizing, `make channel` refits the channel ladders, and `make plots` redraws the plots in doc/plots. `python3 -m drupa4.blocks --corner tt --out build/blocks/tt.json` measures the blocks for the model on transistors, `make model` runs the model on such a file, `make phase` picks one clock delay for the three corners, `make frontend-sets` writes the logic bench's parameter sets from the three files, and `make model-bench` trains rx_ctrl on both channels in Icarus. Outside sign-off, `python3 benches/lane.py --corner tt --blocks FILE` trains the lane's codes on block measurements already made at that corner (for example a model bench run's blocks.json) and skips the 20 to 30 CPU minutes of measuring them again.

`make test` builds the sizing tables with one ngspice run a core and runs pytest under pytest-xdist with one worker a core (`make test CORES=2` runs two workers). `make logic` gives each long case of the logic bench, and each run of short cases between them, a simulation and a folder of its own, and runs one simulation a core (`python3 tb/cocotb/run.py --jobs 2` runs two).

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME` (for `make timing`), Python 3.11 with the packages in requirements.txt (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. Until every row is met, `signoff run signoff/drupa4.toml` ends in SIGNOFF OPEN, and every row, cell and fault not met or not built yet stands in signoff/pending with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits, and quad_channel, the slicer benches' channel of a quad |
| channel/ | the channel ladders and the script that fits them |
| benches/ | the sign-off benches (channel, ctle, lane, model, clock_window, retime, integ_op, offset, dac) and behavioural stand-ins in benches/beh |
| benches/blocks/ | block benches run outside sign-off (clock timing, demux path, slicer decisions, termination, bias start-up, CTLE mute) and `make crossed` |
| drupa4/ | Python: transmitter, pulse response, first-cut codes, symbol comparison, eye and energy measurements, the slicer deck builder and the hs(t) bench (drupa4/slicer_deck.py, drupa4/aperture.py) shared by sign-off and block benches, block measurements for the model, the link model (drupa4/model) and the training of rx_ctrl |
| rtl/ | rx_ctrl in SystemVerilog, one module a file |
| flow/ | the SDC, flow configuration and synthesis-and-timing script of rx_ctrl (`make timing`) |
| tb/ | the cocotb bench of rx_ctrl (tb/cocotb) and an Icarus smoke bench (tb/smoke) |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | the sign-off configuration, copies of the locked limits, and the pending list |
| doc/ | design review, design failures, plots |
| tests/ | pytest tests, tests/cases, tests/fixtures and the planted faults in tests/faults |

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

Every figure below comes from the schematic (hand-written SPICE of every block with estimated wire loads, no layout yet) in ngspice 45, in the whole sign-off run on a clean clone of commit 1d807c3 (`bash .ci/run` with an empty HOME; two runs of commit 37e211c gave the same figures), on the slicer whose integrator steers its pair and DAC currents onto the integrating nodes on one local clock and whose tdac latches the 20 lines that rx_ctrl decodes. The lane bench measures the blocks at its corner, runs the model at the lane's one clock delay of 1676 ps, trains rx_ctrl on it in Icarus, and runs the whole receiver on transistors with the codes that rx_ctrl settled on. The rows of the model bench other than aperture_points, aperture_integral and aperture_outside are figures of the model, built in the same run on blocks measured on the schematic. 127 symbols (254 bits) are compared at each corner, so a count of zero proves no low error rate. Mismatch rows hold the worst of eight fixed-seed samples. The clock window rows are bounded at tt and ss only, so the bench does not run at ff.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| symbol errors, long channel (prbs_typical at tt, long_errors) | 0 | 0 | 0 | 0 | prbs_typical met; long_errors met on the schematic quad |
| symbols compared (long_symbols) | at least 127 | 127 | 127 | 127 | met |
| trained codes of the lane: CTLE; hi/mid/lo of the even phase | | 7; 124/0/-125 | 6; 139/-2/-141 | 9; 108/-1/-110 | printed |
| inner eye at the slicer input, lane against model (model_agreement) | at most 20% | 0.7% (184.3 against 185.5 mV) | 6.0% (199.2 against 187.9 mV) | 1.7% (163.3 against 160.6 mV) | met |
| worst CTLE-output eye height at the window centre, long channel (eye_height_slow) | at least 45 mV at ss | 118.8 mV | 149.3 mV | 104.9 mV | met |
| worst CTLE-output eye width, long channel (eye_width_slow) | at least 0.3 UI at ss | 0.64 UI | 0.54 UI | 0.71 UI | met |
| energy per bit (energy_typical) | at most 16 pJ/bit at tt | 6.78 | 5.72 | 8.10 | met |
| pad differential mean over the preamble | within ±5 mV | -0.79 mV | -0.87 mV | -0.72 mV | printed |
| model's worst-case slicer-referred eye at the lane's 1676 ps, long channel (model, on the lane bench's block measurements) | | 68.1 mV | 34.6 mV | 65.1 mV | printed |
| DAC span at the slicer input, top and bottom code (dac_span_pos, dac_span_neg) | at least 480 mV | 545.3, 545.4 mV | 537.4, 536.4 mV | 550.0, 550.1 mV | met |
| largest DAC step (dac_step) and reversals (dac_monotonic) | at most 4 mV, 0 | 2.79 mV, 0 | 2.36 mV, 0 | 2.90 mV, 0 | met |
| clocked DAC LSB (dac_lsb) | 1.94 to 2.42 mV | 2.159 mV | 2.171 mV | 2.167 mV | met |
| CTLE boost at 1 GHz, top code (ctle_boost_top) | at least 7 dB at ss | 11.30 dB | 11.07 dB | 10.74 dB | met |
| CTLE boost at 1 GHz, code 0 (ctle_boost_low) | at most 2 dB at ss | -1.00 dB | -1.12 dB | -0.87 dB | met |
| CTLE output common mode (ctle_output_cm) | 1.06 to 1.17 V | 1.117 V | 1.064 V | 1.165 V | met |
| CTLE outer-to-inner level ratio (ctle_level_ratio) | 2.9 to 3.1 | 3.014 | 3.034 | 2.971 | met |
| offset after trim, worst of 8 samples (offset_residual) | at most 8 mV | 3.20 mV | 2.39 mV | 3.45 mV | met |
| offset before trim, worst of 8 samples (offset_pretrim, stretch) | at most 64 mV | 27.3 mV | 43.9 mV | 21.3 mV | printed |
| offset after a trim with the far end sending (offset_sending_residual) | at most 8 mV | 0.20 mV | 0.26 mV | 0.14 mV | met |
| decisions changed and held difference after skewed -1 to 0 and 31 to 32 steps (retime_window_decision, retime_window_held, retime_segment_window_decision, retime_segment_window_held) | 0, 0.5 mV | 0, 0.003 mV | 0, 0.001 mV | 0, 0.004 mV | met |
| threshold error, first window after -1 to 0 (retime_sign_step_error) | at most 1 LSB | 0.40 | 0.49 | 0.11 | met |
| threshold error, first window after 31 to 32 (retime_segment_step_error) | at most 1 LSB | 0.13 | 0.39 | 0.06 | met |
| threshold error, 16th window after 0 to 32 (retime_wide_step_settled) | at most 1 LSB | 0.002 | 0.004 | 0.002 | met |
| integrator headroom, worst Vds - Vdsat (integ_headroom) | at least 15 mV | **11.9 mV** | **-55.9 mV** | 109.4 mV | open at tt and ss |
| integrator headroom at the other temperature (integ_headroom_crossed at ss, integ_headroom_hot at ff) | at least 15 mV | | bench stopped (-40 °C) | 83.3 mV (105 °C) | open at ss, met at ff |
| hs(t) offsets bisected on transistors, converged or bounded (aperture_points) | at least 16 | 16 | 16 | 16 | met |
| integral of hs(t) (aperture_integral) | 0.97 to 1.03 | 0.998 | 1.005 | 0.993 | met |
| part of the hs(t) integral outside the steering window (aperture_outside) | at most 0.05 | 0.020 | 0.039 | 0.015 | met |
| word clocks from the start bit until every trained threshold stays within 8 mV, both routes (train_settle_words) | at most 8000 | 3759 | 4312 | 3734 | met |
| largest threshold error after settling, both routes (train_settle_error) | at most 8 mV | 7.04 mV | 7.71 mV | 7.28 mV | met |
| estimated BER exponent, long channel (ber_slow, stretch) | at least 12 at ss | 94.8 | 63.4 | 81.0 | printed |
| model's best clock delay on the long route less the lane's 1676 ps (model_phase_drift) | within ±50 ps | -6 ps | 27 ps | -42 ps | met |
| clkbuf's insertion under rx_afe's loads, centre of ck_e and ck_o high after the centre of the pin's high half, later phase (clock_insertion, clock_insertion_slow) | at most 100 ps at tt, 145 ps at ss | 83.1 ps | 99.6 ps | | met |
| centre of the latest of the eight integrating windows, between the edges of each integrator's local clock, after the centre of its pin's high half (clock_window.window_lag_ps) | | 111.2 ps | 135.6 ps | | printed |
| largest boundary step, 8 mismatch samples (dac_mismatch_boundary_step) | at most 4 mV | 3.500 mV | 3.391 mV | 3.677 mV | met |
| reversals, 8 mismatch samples (dac_mismatch_reversals) | 0 | 0 | 0 | 0 | met |
| clocked LSB, 8 mismatch samples (dac_mismatch_lsb_low, dac_mismatch_lsb_high) | 1.94 to 2.42 mV | 2.030 to 2.242 mV | 2.055 to 2.251 mV | 2.013 to 2.272 mV | met |
| failed cases of the logic bench (logic_failures) | 0 | 0 | | | met |
| cases run by the logic bench (logic_cases) | at least 4 | 68 | | | met |
| short channel loss at 1 GHz (channel_short_loss) | 1.9 to 2.1 dB | 2.00 dB | | | met |
| long channel loss at 1 GHz (channel_long_loss) | 7.8 to 8.2 dB | 8.00 dB | | | met |

The integrator's pair and DAC cascode share a summing node a side, which a switch on the local clock ckb steers onto the integrating node during the window and a spill switch on ckd, one stage later, steers to vdd otherwise. The tails conduct all the time, so no node of the pair floats, and hs(t) is now a one-UI window between the local clock's edges (doc/plots/aperture.png, `python3 -m drupa4.plots aperture "steered@2ef1bb1=FOLDER/blocks.json" ... doc/plots/aperture.json`, where FOLDER is each model bench run's folder, beside the curves of the switched-tail integrator). The model's worst-case eye on the long route at ss, on the converged 400 ns span, went from -61.3 mV on the switched-tail integrator (-58.7 mV on 40 ns) to 50.3 mV at its own best delay (53.4 mV on 40 ns, model bench on commit 2ef1bb1) and 40.3 mV at the lane's 1676 ps (lane bench at ss on commit 4a5bdde).

The lane's CTLE-output eye is taken at the centre of each integrating window, between the rising and falling crossings of its phase's local clock. The lane runs above sampled it half a UI after each clock pin's edge and read 24.2 mV at ss and 186.1 mV at tt there. The eye height and width at tt in the table are the new measurement applied to the waveforms of that run, with the odd phase's window taken as the even clock's complement because it did not save ck_o (doc/failures.rst); those at ss and ff are the lane runs' own figures. `make phase` chooses the lane's delay among the delays within 45 ps of every corner's own best, so that model_phase_drift keeps 5 ps for the spread of a new hs(t) bisection.

The logic bench runs rx_ctrl in Icarus around the model's seeded front end, on six parameter sets that tests/cases/synthetic_blocks.py writes from closed-form block figures, so its figures come from the model on synthetic inputs. Six of its cases are listed misses that it prints, among them the threshold placement at the reset value of the CUBIC register (-2.2e-7 per code², between the transfers fitted at ss and ff), which lands 2.11 mV from the voltage midpoint at ss and 2.97 mV at ff against the 2 mV of the case. The planted fault ``logic_level_sign`` (the top level's sign-sign update inverted) must raise logic_failures, and ``clkbuf_late_window`` (two more inverters ahead of each clock driver in clkbuf) must break clock_insertion, the clock_window bench's row at tt, which reruns in about four CPU minutes where model_phase_drift would rerun the model bench at every corner. On a copy with the fault applied, the bench read an insertion of 215.4 ps at tt and 266.5 ps at ss (`signoff sim` on commit 653fa3f, schematic). The flow rows are not in the configuration yet, and stand in signoff/pending with every other open item and its reason.

The cost of each bench in that run is under Sign-off run time below. The slicer benches' step options were compared with the earlier ones in `signoff sim` runs at tt (doc/failures.rst). The lane's transient runs at reltol 2e-3 since commit 8474d04. On the tt lane trained on the blocks of a model bench run of commit dd8b01a (`python3 benches/lane.py --corner tt --blocks FILE`, schematic) it made no symbol error, read 149.1 mV and 0.675 UI, 6.902 pJ/bit and an inner eye of 190.4 mV, against 149.4 mV, 0.676 UI, 6.900 pJ/bit and 190.5 mV at reltol 1e-3 in the same setting, with 20% fewer time points (doc/failures.rst). Decks that hold a bank of eight slicer channels (the lane, the hs(t) deck and the clock window deck) take 1.9 to 2.4 GB each on the lean tdac, so they wait for one of the memory slots of drupa4/memory.py, six on a machine of 24 GB.

Runs outside sign-off, each from the schematic and each named with its command, are kept in doc/failures.rst, doc/design_review.rst and doc/crossed_corners.rst (`make crossed`, each block's shortest bench at the crossings of process, supply, temperature and passives that the sign-off corners miss).

Plots (schematic): the channel losses (doc/plots/channel_loss.png, `python3 -m drupa4.plots channel`), the long-channel eye at the CTLE output from `make lane` at tt on the first lane (doc/plots/eye_long_tt.png, `python3 -m drupa4.plots eye build/lane/tt`), the training of rx_ctrl on the model of the blocks measured at tt at the 1655 ps delay of the switched-tail integrator (doc/plots/training_long_tt.png, `python3 -m drupa4.plots training FOLDER`, where FOLDER is the lane bench's training folder), and hs(t) before and after the steered window (doc/plots/aperture.png).

## Sign-off run time

The whole sign-off ran three times on clean clones with an empty HOME (`bash .ci/run`, 8 cores, 24 GB) on the benches of this page: twice on commit 37e211c and once on commit 1d807c3, which adds only the run slots beyond the cores for the lane's chain. They took 40 min 8 s (with other simulations still finishing on the machine during its first minutes), 43 min 21 s and 42 min 9 s, against the aim of 40 minutes. In the run of commit 1d807c3 the packages, the sizing tables and pytest took about 2.6 minutes, signoff reported 2200 s for the rows' check and 176 s for the planted faults' check, and the benches took 280 CPU minutes with the faults, against the aim of 240. Every run ended in SIGNOFF OPEN, with every failed item on signoff/pending.

| bench | tt | ss | ff | CPU minutes in all |
|---|---|---|---|---|
| lane | 33.9 | 31.6 | 36.4 | 102.0 |
| model | 19.8 | 19.4 | 21.5 | 60.7 |
| dac_mismatch, 8 samples a corner | 11.4 | 10.4 | 13.4 | 35.2 |
| offset, 8 samples a corner | 10.3 | 9.3 | 8.6 | 28.3 |
| dac | 3.4 | 3.3 | 6.5 | 13.2 |
| offset_sending | 2.7 | 2.7 | 3.0 | 8.5 |
| clock_window (rows at tt and ss only) | 4.2 | 3.4 |  | 7.6 |
| logic (no corner) | 6.8 |  |  | 6.8 |
| retime | 1.5 | 1.4 | 1.6 | 4.5 |
| integ_op (ff with its 105 C run; the -40 C run at ss stopped) | 0.5 | 0.5 | 1.1 | 2.1 |
| faults clkbuf_late_window and logic_level_sign | | | | 11.7 |

Each figure is the bench's own `cpu_s` in the run of commit 1d807c3, which counts its ngspice and Icarus children. The lane bench at ff is the longest chain: its block measurement (the hs(t) session 677 CPU seconds of it) ended about 15 minutes into the run, and its training and transient about 35 minutes in. The sign-off starts the dac_mismatch and integ_op runs last, and they leave a tail of four to five minutes. The largest simulator processes, sampled with ps every 5 s during the runs, were the hs(t) session at 2.38 GB and the lane and clock window decks at 1.91 GB.

With every core busy, the benches' CPU minutes alone keep the rows' check above about 33 minutes on 8 cores. Most of them go to the block measurement that the lane and model benches each make at every corner (about 100 CPU minutes, the hs(t) session 9 to 11.5 of each), the lane transients and their training (about 50) and the 48 mismatch samples of the offset and dac_mismatch benches (about 60), so the run stays near 40 minutes until that work shrinks.

Every simulator holds one of the run slots of drupa4/cores.py while it runs (each ngspice batch deck, the hs(t) session, each sample's transient in the ngspice shared library and each Icarus run), and there are as many slots as cores unless DRUPA4_CORES says otherwise. A deck that needs a memory slot takes it before its run slot. A freed slot goes to the lane bench first, then to the model bench, then to the other benches, because the lane at each corner is the run's longest chain and simulators beyond the cores cost CPU time without finishing sooner. The lane bench's hs(t) session and transient do not wait at all: they may take one of three slots beyond the cores, and the other runs then wait until the simulators running fall back below the cores. `make test` builds the sizing tables and runs pytest under pytest-xdist with one simulator or worker a core, and the logic bench runs each long case as a simulation of its own.

## Use

From a fresh clone:

```
make lane      # blocks measured at tt, codes trained on the model, then the long channel on transistors (about an hour)
make lint      # rx_ctrl through Verilator -Wall and Yosys, failing on a latch or a combinational loop
make logic     # the cocotb bench of rx_ctrl around the model's front end
make crossed   # each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
make test      # the tests and the sign-off run, as CI runs them
```

`make lane CORNER=ss` runs another corner. `make sizing` builds the gm/ID and delay tables into build/sizing, `make channel` refits the channel ladders, and `make plots` redraws the plots in doc/plots. `python3 -m drupa4.blocks --corner tt --out build/blocks/tt.json` measures the blocks for the model on transistors, `make model` runs the model on such a file, `make phase` picks one clock delay for the three corners, `make frontend-sets` writes the logic bench's parameter sets from the three files, and `make model-bench` trains rx_ctrl on both channels in Icarus. Outside sign-off, `python3 benches/lane.py --corner tt --blocks FILE` trains the lane's codes on block measurements already made at that corner (for example a model bench run's blocks.json) and skips the 20 to 30 CPU minutes of measuring them again.

`make test` builds the sizing tables with one ngspice run a core and runs pytest under pytest-xdist with one worker a core (`make test CORES=2` runs two workers). `make logic` gives each long case of the logic bench, and each run of short cases between them, a simulation and a folder of its own, and runs one simulation a core (`python3 tb/cocotb/run.py --jobs 2` runs two).

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, Python 3.11 with the packages in requirements.txt (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. Until every row is met, `signoff run signoff/drupa4.toml` ends in SIGNOFF OPEN, and every row, cell and fault not met or not built yet stands in signoff/pending with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits |
| channel/ | the channel ladders and the script that fits them |
| benches/ | the sign-off benches (channel, ctle, lane, model, clock_window, retime, integ_op, offset, dac) and behavioural stand-ins in benches/beh |
| benches/blocks/ | block benches run outside sign-off (clock timing, demux path, slicer decisions, termination, bias start-up, CTLE mute) and `make crossed` |
| drupa4/ | Python: transmitter, pulse response, first-cut codes, symbol comparison, eye and energy measurements, the slicer deck builder and the hs(t) bench (drupa4/slicer_deck.py, drupa4/aperture.py) shared by sign-off and block benches, block measurements for the model, the link model (drupa4/model) and the training of rx_ctrl |
| rtl/ | rx_ctrl in SystemVerilog, one module a file |
| tb/ | the cocotb bench of rx_ctrl (tb/cocotb) and an Icarus smoke bench (tb/smoke) |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | the sign-off configuration, copies of the locked limits, and the pending list |
| doc/ | design review, design failures, plots |
| tests/ | pytest tests, tests/cases, tests/fixtures and the planted faults in tests/faults |

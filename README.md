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
        PRBS7/15 checker, registers, word[31:0] at 125 MHz -> ctle code, eight 9-bit DAC codes, short_en
```

## Results

Every figure below comes from the schematic (hand-written SPICE of every block with estimated wire loads, no layout yet) in ngspice 45. The lane bench measures the blocks at its corner (channel and CTLE ac per code, CTLE DC transfer, the DAC's clocked LSB, and hs(t) bisected at 16 offsets through clkbuf), runs the model at the lane's one clock delay of 1655 ps, trains rx_ctrl on it in Icarus, and runs the whole receiver on transistors with the codes that rx_ctrl settled on. Every figure in the table comes from the sign-off run of 2026-12-20 on commit 224838d, as .ci/run runs it on a clean clone (91 minutes of wall time, 523 CPU minutes). The lane's figures are the same as those of the earlier run on commit af33cd1, whose circuits and trained codes they share. The rows of the model bench other than aperture_points are figures of the model, built in the same run on blocks measured on the schematic. 127 symbols (254 bits) are compared at each corner, so a count of zero proves no low error rate. Mismatch rows hold the worst of eight fixed-seed samples.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| symbol errors, long channel (prbs_typical at tt, long_errors) | 0 | 0 | **4** | 0 | prbs_typical met; long_errors open at ss |
| symbols compared (long_symbols) | at least 127 | 127 | 127 | 127 | met |
| trained codes: CTLE, hi/mid/lo even, hi/mid/lo odd | | 8; 117/2/-113; 117/2/-113 | 7; 149/4/-141; 148/3/-141 | 12; 102/-1/-103; 102/-1/-103 | printed |
| inner eye at the slicer input, lane against model (model_agreement) | at most 20% | 13.9% (114.5 against 133.1 mV) | 19.99% (98.6 against 123.2 mV) | 9.1% (112.8 against 124.1 mV) | met |
| worst CTLE-output eye height, long channel (eye_height_slow) | at least 45 mV at ss | 103.0 mV | 87.0 mV | 45.1 mV | met |
| worst CTLE-output eye width, long channel (eye_width_slow) | at least 0.3 UI at ss | 0.65 UI | 0.54 UI | 0.68 UI | met |
| energy per bit (energy_typical) | at most 16 pJ/bit at tt | 6.12 | 5.18 | 7.30 | met |
| pad differential mean over the preamble | within ±5 mV | -0.79 mV | -0.87 mV | -0.72 mV | printed |
| DAC span at the slicer input, top and bottom code (dac_span_pos, dac_span_neg) | at least 480 mV | 560.2, 560.3 mV | 517.8, 517.7 mV | 604.0, 604.4 mV | met |
| largest DAC step (dac_step) and reversals (dac_monotonic) | at most 4 mV, 0 | 2.47 mV, 0 | 2.36 mV, 0 | 2.90 mV, 0 | met |
| clocked DAC LSB (dac_lsb) | 1.94 to 2.42 mV | 2.058 mV | **1.863 mV** | 2.200 mV | open at ss |
| CTLE boost at 1 GHz, top code (ctle_boost_top) | at least 7 dB at ss | 11.75 dB | 11.86 dB | 10.96 dB | met |
| CTLE boost at 1 GHz, code 0 (ctle_boost_low) | at most 2 dB at ss | -0.47 dB | -0.22 dB | -0.62 dB | met |
| CTLE output common mode (ctle_output_cm) | 1.06 to 1.17 V | 1.117 V | 1.064 V | 1.165 V | met |
| CTLE outer-to-inner level ratio (ctle_level_ratio) | 2.9 to 3.1 | 3.014 | 3.034 | 2.971 | met |
| offset after trim, worst of 8 samples (offset_residual) | at most 8 mV | 3.18 mV | 2.63 mV | 3.75 mV | met |
| offset before trim, worst of 8 samples (offset_pretrim, stretch) | at most 64 mV | 34.7 mV | 43.7 mV | 31.6 mV | printed |
| offset after a trim with the far end sending (offset_sending_residual) | at most 8 mV | 0.18 mV | 0.76 mV | 0.12 mV | met |
| decisions changed by a skewed -1 to 0 step and a skewed 31 to 32 step (retime_window_decision, retime_segment_window_decision) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| threshold error, first window after -1 to 0 (retime_sign_step_error) | at most 1 LSB | 0.29 | 0.11 | 0.13 | met |
| threshold error, first window after 31 to 32 (retime_segment_step_error) | at most 1 LSB | 0.25 | 1.35 | 0.04 | open |
| threshold error, 16th window after 0 to 32 (retime_wide_step_settled) | at most 1 LSB | 0.004 | 0.007 | 0.002 | met |
| integrator headroom, worst Vds - Vdsat (integ_headroom) | at least 15 mV | 21.6 mV | -43.9 mV | 127.2 mV | open |
| integrator headroom at the other temperature (integ_headroom_crossed at ss, integ_headroom_hot at ff) | at least 15 mV | | -33.7 mV (-40 °C) | 96.8 mV (105 °C) | open at ss, met at ff |
| hs(t) offsets bisected on transistors (aperture_points) | at least 16 | 16 | 16 | 16 | met |
| word clocks from the start bit until every trained threshold stays within 8 mV, both routes (train_settle_words) | at most 8000 | 4386 | **not settled** | 3730 | open at ss |
| largest threshold error after settling, both routes (train_settle_error) | at most 8 mV | 7.924 mV | **not settled** | 6.742 mV | open at ss |
| estimated BER exponent, long channel (ber_slow, stretch) | at least 12 at ss | 18.9 | 5.70 | 33.0 | printed |
| model's best clock delay on the long route less the lane's 1655 ps (model_phase_drift) | within ±50 ps | -15 ps | 0 ps | -29 ps | met |
| largest boundary step, 8 mismatch samples (dac_mismatch_boundary_step) | at most 4 mV | 2.97 mV | 2.63 mV (7 samples) | 3.27 mV | open at ss (one sample stopped) |
| reversals, 8 mismatch samples (dac_mismatch_reversals) | 0 | 0 | 0 (7 samples) | 0 | open at ss (one sample stopped) |
| clocked LSB, 8 mismatch samples (dac_mismatch_lsb_low, dac_mismatch_lsb_high) | 1.94 to 2.42 mV | 1.973 to 2.097 mV | **1.790** to 1.907 mV (7 samples) | 2.100 to 2.241 mV | open at ss |
| failed cases of the logic bench (logic_failures) | 0 | 0 | | | met |
| cases run by the logic bench (logic_cases) | at least 4 | 49 | | | met |
| short channel loss at 1 GHz (channel_short_loss) | 1.9 to 2.1 dB | 2.00 dB | | | met |
| long channel loss at 1 GHz (channel_long_loss) | 7.8 to 8.2 dB | 8.00 dB | | | met |

The model bench (`benches/model.py`, about 21 CPU minutes a corner) is in the sign-off run at tt, ss and ff. It measures the blocks on transistors, runs the model on both routes at each corner's own best CTLE code and clock delay, and trains rx_ctrl on each in Icarus. Its row model_phase_drift holds the model's best delay on the long route within 50 ps of the lane's one delay of 1655 ps, and the planted fault ``clkbuf_late_window`` (two more inverters ahead of each clock driver in clkbuf) must break it. At ss neither route settles: the long route reaches ADAPT at word 3874 but its thresholds never stay within 8 mV, where the model's worst peak-distortion eye at the corner's own best delay and code is closed (-26.7 mV), and the short route's scan ends in FAIL with its levels at the code limit. Decks that hold a bank of eight slicer channels (the lane and the hs(t) deck) take about 3.5 GB each, so they wait for one of the memory slots of drupa4/memory.py, five on a machine of 24 GB. The dac bench's mismatch mode (bench ``dac_mismatch``, eight samples a corner, about 200 CPU seconds a sample) is in the sign-off run as well.

The logic bench runs rx_ctrl in Icarus around the model's seeded front end, on six parameter sets that tests/cases/synthetic_blocks.py writes from closed-form block figures, so its figures come from the model on synthetic inputs; five of its cases are listed misses that it prints. The planted fault ``logic_level_sign`` (the top level's sign-sign update inverted) must raise logic_failures. The flow rows are not in the configuration yet, and stand in signoff/pending with every other open item and its reason.

In that run the lane bench cost 55, 50 and 64 CPU minutes at tt, ss and ff, of which the block measurements took 18 to 21, and the model bench 20, 20 and 22. The dac_mismatch samples took 150 to 215 CPU seconds each (70 CPU minutes for 23 samples), the offset samples 45 CPU minutes for 24, integ_op 43 for five runs, the dac bench 7, 7 and 12, retime 5 a corner and offset_sending 4 a corner. The planted fault ``clkbuf_late_window`` moved the model's best delay to -61, -41 and -92 ps from the lane's at tt, ss and ff, which breaks model_phase_drift at tt and ff, and its three model runs took 18 minutes of the run's wall time. ngspice 45 here uses SPARSE unless a deck asks for KLU, and the lane and block decks ask for KLU, which repeated the SPARSE lane's figures at tt with 2.4 times less analysis time.

Runs outside sign-off, each from the schematic and each named with its command, are kept in doc/failures.rst, doc/design_review.rst and doc/crossed_corners.rst (`make crossed`, each block's shortest bench at the crossings of process, supply, temperature and passives that the sign-off corners miss).

Plots (schematic): the channel losses (doc/plots/channel_loss.png, `python3 -m drupa4.plots channel`), the long-channel eye at the CTLE output from `make lane` at tt on the first lane (doc/plots/eye_long_tt.png, `python3 -m drupa4.plots eye build/lane/tt`), and the training of rx_ctrl on the model of the blocks measured at tt at the 1655 ps delay (doc/plots/training_long_tt.png, `python3 -m drupa4.plots training FOLDER`, where FOLDER is the lane bench's training folder).

## Use

From a fresh clone:

```
make lane      # blocks measured at tt, codes trained on the model, then the long channel on transistors (about an hour)
make lint      # rx_ctrl through Verilator -Wall and Yosys, failing on a latch or a combinational loop
make logic     # the cocotb bench of rx_ctrl around the model's front end
make crossed   # each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
make test      # the tests and the sign-off run, as CI runs them
```

`make lane CORNER=ss` runs another corner. `make sizing` builds the gm/ID and delay tables into build/sizing, `make channel` refits the channel ladders, and `make plots` redraws the plots in doc/plots. `python3 -m drupa4.blocks --corner tt --out build/blocks/tt.json` measures the blocks for the model on transistors, `make model` runs the model on such a file, `make phase` picks one clock delay for the three corners, `make frontend-sets` writes the logic bench's parameter sets from the three files, and `make model-bench` trains rx_ctrl on both channels in Icarus.

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, Python 3.11 with the packages in requirements.txt (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. Until every row is met, `signoff run signoff/drupa4.toml` ends in SIGNOFF OPEN, and every row, cell and fault not met or not built yet stands in signoff/pending with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits |
| channel/ | the channel ladders and the script that fits them |
| benches/ | sign-off benches (channel, ctle, lane, retime, integ_op, offset, dac, model), block benches, and behavioural stand-ins in benches/beh |
| drupa4/ | Python: transmitter, pulse response, first-cut codes, symbol comparison, eye and energy measurements, block measurements for the model, the link model (drupa4/model) and the training of rx_ctrl |
| rtl/ | rx_ctrl in SystemVerilog, one module a file |
| tb/ | the cocotb bench of rx_ctrl (tb/cocotb) and an Icarus smoke bench (tb/smoke) |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | the sign-off configuration, copies of the locked limits, and the pending list |
| doc/ | design review, design failures, plots |
| tests/ | pytest tests, tests/cases, tests/fixtures and the planted faults in tests/faults |

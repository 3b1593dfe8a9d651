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

Every figure below comes from the schematic (hand-written SPICE of every block with estimated wire loads, no layout yet), simulated in ngspice 45 by `signoff run signoff/drupa4.toml` as .ci/run runs it on a clean clone (2026-12-20, commit b60ed0f). The lane still uses first-cut codes with trims at 0: rx_ctrl and the model that train the codes exist, but the model bench that measures the blocks for them is not in sign-off yet. 127 symbols (254 bits) are compared at each corner, so a count of zero proves no low error rate. Mismatch rows hold the worst of eight fixed-seed samples.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| symbol errors, long channel (prbs_typical at tt, long_errors) | 0 | **11** | 7 | see below | **prbs_typical missed at tt** (0 on the first lane); long_errors open |
| symbols compared (long_symbols) | at least 127 | 127 | 127 | see below | met at tt and ss |
| worst CTLE-output eye height, long channel (eye_height_slow) | at least 45 mV at ss | 176.5 mV | 179.4 mV | see below | met |
| worst CTLE-output eye width, long channel (eye_width_slow) | at least 0.3 UI at ss | 0.70 UI | 0.62 UI | see below | met |
| energy per bit (energy_typical) | at most 16 pJ/bit at tt | 6.12 | 5.19 | see below | met |
| pad differential mean over the preamble | within ±5 mV | -0.79 mV | -0.87 mV | see below | printed |
| error slicer against the msb of its symbol | 0 mismatches | 0 | 0 | see below | printed |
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
| integrator headroom at the other temperature (integ_headroom_crossed) | at least 15 mV | | -33.7 mV (-40 °C) | 96.8 mV (105 °C) | open |
| failed cases of the logic bench (logic_failures) | 0 | 0 | | | met |
| cases run by the logic bench (logic_cases) | at least 4 | 49 | | | met |
| short channel loss at 1 GHz (channel_short_loss) | 1.9 to 2.1 dB | 2.00 dB | | | met |
| long channel loss at 1 GHz (channel_long_loss) | 7.8 to 8.2 dB | 8.00 dB | | | met |

The logic bench runs rx_ctrl in Icarus around the model's seeded front end, on six parameter sets that tests/cases/synthetic_blocks.py writes from closed-form block figures, so its figures come from the model on synthetic inputs; five of its cases are listed misses that it prints. The planted fault ``logic_level_sign`` (the top level's sign-sign update inverted) must raise logic_failures. The DAC, model, aperture, training and flow rows are not in the configuration yet, and stand in signoff/pending with every other open item and its reason.

The lane at tt now misses prbs_typical, which the first lane met on the same first-cut codes (CTLE code 5, outer thresholds ±110 DAC codes, clock delay 1670 ps). All 11 errors are outer symbols read as inner ones (seven +3 read as +1, four -3 read as -1, in both phases), so the outer thresholds sit too far out for the slicer-referred outer level. Between the two lanes the tdac was segmented (its clock load doubled, and clkbuf's insertion at tt grew from 76 to 82 ps, 99.6 ps at ss), the unit current was set for an LSB near 2.2 mV while the first cut still converts volts to codes at 2.11 mV, and the StrongARM pair grew four times. Which of these moved the outer threshold has not been found yet. The ff lane of the same run had not finished when this was written (68 CPU minutes); each lane now costs about 60 to 70 CPU minutes (cpu_s 3942 at tt, 3535 at ss), against about 20 on the first lane.

Runs outside sign-off, each from the schematic and each named with its command, are kept in doc/failures.rst, doc/design_review.rst and doc/crossed_corners.rst (`make crossed`, each block's shortest bench at the crossings of process, supply, temperature and passives that the sign-off corners miss).

Plots (schematic): the channel losses (doc/plots/channel_loss.png, `python3 -m drupa4.plots channel`) and the long-channel eye at the CTLE output from `make lane` at tt on the first lane (doc/plots/eye_long_tt.png, `python3 -m drupa4.plots eye build/lane/tt`).

## Use

From a fresh clone:

```
make lane      # the long channel at tt on transistors: symbol errors, symbols compared, CTLE-output eye, energy per bit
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

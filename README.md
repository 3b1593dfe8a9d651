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

All figures below come from the schematic (hand-written SPICE of every block with estimated wire loads, no layout yet), simulated in ngspice 45 by `signoff run signoff/drupa4.toml` as .ci/run runs it (clean clone, 2026-12-19). The lane uses first-cut codes with trims at 0, because the logic and the model that train the codes are not built yet. 127 symbols (254 bits) are compared at each corner, so a count of zero proves no low error rate.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| symbol errors, long channel (prbs_typical, long_errors) | 0 | 0 | 0 | 2 | met at tt; long_errors open (needs trained codes and the extracted quad) |
| symbols compared (long_symbols) | at least 127 | 127 | 127 | 127 | met |
| worst CTLE-output eye height, long channel (eye_height_slow) | at least 45 mV at ss | 175.6 mV | 183.9 mV | 160.4 mV | met |
| worst CTLE-output eye width, long channel (eye_width_slow) | at least 0.3 UI at ss | 0.70 UI | 0.62 UI | 0.76 UI | met |
| energy per bit (energy_typical) | at most 16 pJ/bit at tt | 5.59 | 4.71 | 6.72 | met |
| pad differential mean over the preamble | within ±5 mV | -0.79 mV | -0.87 mV | -0.71 mV | printed |
| error slicer against the msb of its symbol | 0 mismatches | 0 | 0 | 0 | printed |
| CTLE boost at 1 GHz, top code (ctle_boost_top) | at least 7 dB at ss | 11.74 dB | 11.85 dB | 10.95 dB | met |
| CTLE boost at 1 GHz, code 0 (ctle_boost_low) | at most 2 dB at ss | -0.48 dB | -0.22 dB | -0.63 dB | met |
| CTLE output common mode (ctle_output_cm) | 1.06 to 1.17 V | 1.117 V | 1.064 V | 1.165 V | met |
| CTLE outer-to-inner level ratio (ctle_level_ratio) | 2.9 to 3.1 | 3.014 | 3.034 | 2.971 | met |
| decision changed by a skewed -1 to 0 code step (retime_window_decision) | 0 | 0 | 0 | 0 | met |
| short channel loss at 1 GHz (channel_short_loss) | 1.9 to 2.1 dB | 2.00 dB | | | met |
| long channel loss at 1 GHz (channel_long_loss) | 7.8 to 8.2 dB | 8.00 dB | | | met |

The first-cut codes of the long channel were CTLE code 5 with outer thresholds of ±110 DAC codes at tt, code 4 and ±121 at ss, and code 6 and ±94 at ff. The clock delay is 1670 ps at every corner, the first-cut window centre at tt less the 76 ps insertion of clkbuf at tt (92 ps at ss, 58 ps at ff). The DAC, offset, model, logic and flow rows are not built yet and stand in signoff/pending with every other open item. The ss and ff CTLE figures of the rows with a corner of their own, and the ctle_output_cm and ctle_level_ratio rows, come from the same run.

Plots (schematic): the channel losses (doc/plots/channel_loss.png, `python3 -m drupa4.plots channel`) and the long-channel eye at the CTLE output from `make lane` at tt (doc/plots/eye_long_tt.png, `python3 -m drupa4.plots eye build/lane/tt`).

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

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
 data_e[7:0], data_o[7:0], err_e, err_o, clk250 -> logic (not built yet)
```

## Results

RESULTS_TABLE

## Use

From a fresh clone:

```
make lane    # the long channel at tt on transistors: symbol errors, symbols compared, CTLE-output eye, energy per bit
make test    # the tests and the sign-off run, as CI runs them
```

`make lane CORNER=ss` runs another corner. `make sizing` builds the gm/ID and delay tables into build/sizing, `make channel` refits the channel ladders, and `make plots` redraws the plots in doc/plots.

The project needs ngspice 45, Python 3.11 with the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. Until every row is met, `signoff run signoff/drupa4.toml` ends in SIGNOFF OPEN, and every row, cell and fault not met or not built yet stands in signoff/pending with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits |
| channel/ | the channel ladders and the script that fits them |
| benches/ | sign-off benches (channel, ctle, lane), block benches, and behavioural stand-ins in benches/beh |
| drupa4/ | Python: transmitter, pulse response, first-cut codes, symbol comparison, eye and energy measurements |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | the sign-off configuration, copies of the locked limits, and the pending list |
| doc/ | design review, design failures, plots |
| tests/ | pytest tests, tests/cases and tests/fixtures |

Design failures
===============

Each failure met while building the lane is kept here with its cause and the fix that was taken.

Channel bench measured nothing
------------------------------

A plain ``.meas ac ... find vdb(outp,outn)`` failed in ngspice 45 with "can't parse 'vd'", and ``vm`` and ``vr`` of a node pair failed the same way. The bench now forms the differential vector with ``let`` in a ``.control`` block and measures that real vector.

Stand-in CTLE codes had no effect
---------------------------------

All 16 codes of the behavioural CTLE gave one ac response, because an ngspice ``sw`` switch ignored its control node in ac after ``alter``. Each boost-bank switch of the stand-in became a conductance scaled by its code pin. The stand-in is kept in benches/beh only.

Fan-out-of-4 delays half the true value
---------------------------------------

The first delay tables gave an inverter FO4 of about 30 ps at tt instead of about 65 ps. In ngspice 45, ``m=`` on an instance of a project subcircuit built from kit devices is ignored when the kit device lines inside carry no ``m``, so the fan-out load counted one inverter. The load inverters are now drawn wider instead. ``m=`` on a kit device line works, and no project subcircuit instance uses ``m=``.

Two gm/ID values on one curve
-----------------------------

At ss, pfet_01v8 at L = 0.15 um falls from gm/ID 20 to 12 in weak inversion and then rises slightly near Vgs = 0.5 V, so the first lookup, which searched a monotonic branch, refused a valid point. The lookup now takes the crossing at the highest Vgs, and a test holds it.

Model gm above the terminal gm
------------------------------

The gm reported by the model is taken at the internal nodes and is up to 15% above the slope seen at the terminals at Vds = 0.3 V, because of the kit's source and drain resistances. The tables keep the model's values and record the gap of each run in build/sizing/README.md.

Post-cursor test off by 2 mV
----------------------------

A test of the peak-distortion eye with one post-cursor of -0.08 found 77.9 mV of eye loss instead of 80 mV, because the FFT grid of a rectangular symbol left 0.4 mV of residual ISI. The test grid now reaches 500 GHz and the tolerance is 1 mV.

VTT at 0.77 VDD instead of 0.69
-------------------------------

The pd2nw diode model's default internal series resistance (``rs_int`` of 0.6 nΩ) left the operating point unsolved and put a false 5 µA into each pad, which lifted VTT. The ESD diodes in rx_term now set ``rs_int=0``, as the kit's own ESD wrappers do.

Top-code boost too low
----------------------

With 55 fF plates in the boost bank the top code gave 4.1 dB at ff. The plates were raised to 206 fF, which gives 11.2 dB at ff in bench ``ctle``.

CTLE output common mode 27 mV high
----------------------------------

The CTLE tails sit at 0.41 V while their reference diode sits at 0.73 V, so they carried less than their width ratio. The tail width was raised from 292 to 304 µm.

Mute took nanoseconds and disturbed the outputs
-----------------------------------------------

Switching the tail gates let the outputs float to VDD for 5 to 10 ns, because 165 µA must recharge 1.4 pF of gate. Switching the tails at their sources kicked the shared gate the same way, and steering switches at the tail drains put about 400 fF on the source nodes, which raised the code-0 boost to 6.9 dB at ss. The dummy pair now sits on the main source nodes with its gates pulled to VDD when muted, so it takes the whole tail current while the main pair's gates stay at VTT. Small bleed devices take away the 8% of extra tail current that flows with the sources higher, which holds the muted output common mode within 5 mV of the live one. Two 43 fF cancellation capacitors from each input to its own output take the residual at 1 GHz from -19 dB to -32 dB.

TSPC output dip
---------------

With a 0.65 µm output stack, qb dipped to 1.15 V when q held 0 through a clock edge, because the precharged node fell while the output stack was still pulling down. A 0.42 µm output stack against a 2 µm evaluate stage holds the dip to 0.36 V.

Integrator reset released late
------------------------------

rst_e rose 4 ps after ck_e at tt once the integrators' reset devices (36 µm a channel) were its load, because its pull-up was too weak for about 180 fF. A 60 µm pfet gated by the opposite clock pin now gives a 38 ps lead at tt and 25 ps at ff.

Load clocks slow
----------------

ld_e came 300 ps after CK fell while each load flop drove nine flop clocks itself. Buffers inside demux4 now take that load, and ld_e follows CK by 217 ps at tt.

Late slicer decisions missed the first shift stage
--------------------------------------------------

The StrongARM and SR latch decide up to 333 ps after sa at ss, against a first-stage setup slack of about 72 ps with an undelayed shift clock. A four-stage local delay of the shift clock inside demux4 absorbs it. Hold keeps most of a period, because the SR latch holds each decision until the next sa edge.

Timestep too small at ff
------------------------

Block benches stopped at a pulse corner at ff with long trapezoidal steps. The benches cap the step at 5 ps.

Divider states lost in the start-up bench
-----------------------------------------

Counter states forced with ``.ic`` and ``uic`` were erased by a false clock edge while the drivers started from zero. The bench now uses ``.ic`` without ``uic``, from a solved operating point.

Receiver unpowered in the lane
------------------------------

On an instance line of more than about 100 nodes, ngspice 45 replaced a node named like a parameter (``vdd``) with the parameter's text, so a node called ``{vdd}`` appeared and the receiver had no supply. The lane's supply node is called ``supply``.

34 symbol errors on the first transistor lane
---------------------------------------------

All errors were ±3 read as ±1 on the odd phase. CKB was high in the operating point, so the odd integrators sat integrating with no reset and the DAC unit drains were at ground. The first reset kicked the DAC unit gate line up by about 70 mV, and that line, about 8 to 16 pF fed from a 2.8 µA diode, took about 200 ns to recover. Both clock pins of the lane now stay low until the first CK edge. The weakly driven unit line itself is still open (see signoff/pending).

Pad mean read -8.5 mV
---------------------

The preamble baseline was first computed from a channel response fitted on the 32 preamble symbols alone, which missed the long skin-effect tail. The response is now fitted over all 159 symbols and the residual is averaged over the preamble, which gives -0.8 mV.

Two symbol errors at ff with an open eye
----------------------------------------

At ff the lane makes 2 symbol errors while the CTLE-output eye is 160 mV high. A fit of each slicer's integrating-node difference against the CTLE output puts the outer thresholds near +258 and -214 mV instead of ±198 mV and the middle one about 20 mV high, which points at a DAC step of about 2.5 mV at ff and an offset that trims at 0 leave in place. This is an estimate from the lane waveform, not a dac bench figure, and the row stays open until the dac and offset benches and trained codes exist.

DAC switched below its cascodes lost charge
-------------------------------------------

With the DAC current switched off on ck beneath its cascodes, the unit drains (about 300 fF) had to recharge through the cascode at the start of every window. That lost 25 to 45% of the differential charge and carried the previous code into later windows. The DAC current now flows all the time, held by cascodes biased at 0.6 VDD, and PMOS switches on the cascode drains inside integ send it to the integrating nodes while ck is high and to VDD otherwise.

Decision hysteresis from the SR latch load
------------------------------------------

The NAND latch loads its two inputs unequally while it holds a decision, which made the StrongARM repeat its last decision. Two equal inverters now sit between the StrongARM and the latch.

StrongARM precharge left 0.5 mV at ss
-------------------------------------

The side that fell in the last cycle stayed slightly low and favoured the same decision, which moved flip points by about 0.4 mV. PMOS equalizers on clk now short the latch nodes and the input-pair drains during precharge.

Replica drains in triode
------------------------

In dacbias the PMOS diodes' source-gate voltage (1.1 to 1.25 V) left the replica drains at 0.3 to 0.5 V and the replica current 15% low. Each PMOS gate now sits 50 µA × 10 kΩ below its drain. A first 50 kΩ version took 40 ns to settle.

Floating pair sources carried input into the next window
--------------------------------------------------------

The integrator pair's sources floated during reset and carried part of one window's input into the next. An NMOS driven by the inverted reset now shorts the two sources during reset, and the reset equalizer was widened from 4 to 12 µm.

LSB 28% below the static replica value
--------------------------------------

The switched pair integrates a burst from its source nodes at the start of every window, which the steady DAC current does not, so the bisected LSB came out 28% below the static estimate. The unit current was raised by 1.22 (15 dacbias units against a 7-unit tdac reference), set at tt by bisection of the clocked threshold.

Large steering switches settled slowly
--------------------------------------

The drivers of code bits 7 and 8 were too weak for their switch gates. They are now two and four times the minimum size.

Segmented tdac slow to expand
-----------------------------

The first segmented tdac carried its sizes as expressions of subcircuit parameters on 357 device lines, and ngspice took 129 s to expand six copies (16 s for six binary tdacs), so the six-channel retime deck spent 180 s before its first time point. The tdac is now written with numeric sizes, and six copies expand in 9 s.

Retime reference stepped too late
---------------------------------

The first retime bench compared the skewed step with the same step applied in the middle of the reset half. A code changed 250 ps before the window does not pass the latch in time, and with the decoder ahead of the latch it arrives later still, so the later windows differed by up to 8.3 mV at tt. Each stepped channel is now compared with a channel that holds the stepped code from the start of the same deck.

Seven-channel retime deck over 20 CPU minutes
---------------------------------------------

Seven segmented channels in one 23-window transient with a 2 ps step limit ran for more than 20 CPU minutes. The bench now runs two decks (six channels for 4 windows, two for 18) with a 10 ps step limit, and the compared channels share every time point.

First window after a segment step off by 1.35 LSB at ss
-------------------------------------------------------

At ss the first window after a 31 to 32 step is off by 1.35 LSB, while the -1 to 0 step is off by 0.11 LSB. The 63 switched units move their drain nodes by the difference between idacp and idacn (13.6 mV at code 32, near zero at code 0), and those nodes settle through switches in weak inversion with a time constant near 0.35 ns, while the latch switches about 300 ps after ck falls. Each unit drain carries about 2.3 fF, so each idac node holds about 0.6 pF against the cascode's 1.62 mS. Three terms set the first window's error at a carry: the switched drains jump by the idacp to idacn difference, both switches of a line conduct together for one inverter delay, and the channel charge of the six switches that change sides comes back with the opposite sign. A smaller idacp to idacn difference cannot come from the cascode's size, because in weak inversion it is n·Ut·ln(288/223) at any width, and a wider cascode (80 µm) only took the error from 1.32 to 1.19 LSB on a reduced deck, a narrower one (20 µm) to 1.73. Moving the tdac clock 100 or 200 ps earlier gave 1.15 and 1.68 LSB. The third attempt sized the tdac alone: the ckb inverter four times wider, the latch pass nfets and inverters twice, the line buffers four times, the steering switches twice (segments 1.68 µm, bits 1 to 4 0.84 µm) and the bit 0 switches at 0.5 µm, which balances the segment step against the -1 to 0 step. On ``benches/tdac_retime.py`` (schematic) it gave 0.69 LSB at ss (sign step 0.48), 0.09 at tt (0.50), 0.14 at ff (0.21) and 0.32 at ss and -40 °C (0.69), with every other retime row met, the dac bench at ss unchanged in span and step, and 7.6 µm more gate on ck a tdac. Run alone through the sign-off benches on the schematic (`signoff sim signoff/drupa4.toml retime dac`, `... model` and `... lane` at tt, ss and ff), it gave 0.09, 0.69 and 0.14 LSB with every other retime row met, the dac rows as before (LSB 2.058, 1.864 and 2.200 mV), and on the model bench the same eyes within 1 mV (25.4, -26.1 and 48.7 mV), with the long route at tt settling at 6617 word clocks instead of 4386. In the lane at ss, rx_ctrl's training again did not settle and ended at CTLE code 9 (7 before), and the lane made 7 symbol errors with a CTLE-output eye of 8.7 mV and 0.15 UI, which would have failed eye_height_slow and eye_width_slow (87.0 mV and 0.54 UI at code 7). So the sizing is not in spice/tdac.spice: at ss the codes that the lane runs on come from a training that does not settle on a closed eye, and they move with any change to the channel (see the note on the long channel at ss). Faster idac nodes (shared unit drains in the drawn quad, about half the capacitance) would leave more than the 0.3 LSB of margin that the sizing leaves at the slow corners. The row ``retime_segment_step_error`` stands in signoff/pending.

Local tail bias kicked by its own tails
---------------------------------------

A mirror inside each integrator set the tails from a 2 µA/µm diode to lower their vdsat. The tails fall into triode whenever ck is low, and their channel charge moved the local gate node by 38 to 64 mV at every edge, so the tail current in the window rose from 160 µA to about 200 µA and the gain at tt from 0.54 to 0.65. The shared integ_bias line does not see this, because the tails of the two phases switch in opposite directions on it. A device switched in antiphase did not help, because its node settled more slowly than the tails. The tails stay on integ_bias, and integ_bias itself is now generated at about 2 µA/µm in bias, integ and dacbias.

The +20 mV slicer shift at ff was a fitting artefact
----------------------------------------------------

The shift came from fitting the integrating-node difference against the CTLE output at the window centre. An isolated slicer at code 0 flips at +1.0 mV at ff, and the front end has no DC offset (below 1 pV at the operating point). Referred to the window-averaged CTLE output, the lane's outer thresholds at ff centre within +1.2 to +4.2 mV, and the two symbol errors at ff are isolated ±3 symbols whose window average reaches the ±280 mV thresholds of codes ±94. The fix lies in codes chosen on the window's eye, not in the circuit.

Decision waveform lost with a relative scratch folder
-----------------------------------------------------

benches/slicer_decision.py gave wrdata a path relative to the project while ngspice ran inside the run folder, so with a relative scratch folder the waveform was never written and the bench failed after its search. The path is now absolute.

Offset search over its CPU budget
---------------------------------

Each search step as its own transient paid the operating point and warm-up again, and a 2 ps step limit made 40 windows of one channel cost 213 CPU seconds. The offset bench now runs the whole sequence as one transient in the ngspice shared library, with bench sources following the decisions and a 25 ps step limit, whose flip points agree within 1 µV with those at 10 ps.

Shared library ignored the ngspice settings
-------------------------------------------

The ngspice shared library does not read .spiceinit from SPICE_USERINIT_DIR, so num_threads and ngbehavior were unset. The offset bench sends each line of drupa4/ngspice/.spiceinit as a command before it loads its deck.

Trim limit flagged a trimmable offset
-------------------------------------

The first trim search returned the highest code decided 1 and never tried code -34, so +64 mV at an LSB of 1.94 mV ended on -34 and raised the limit while -64 mV did not. The search now places the lowest code decided 0, tries both end codes and flags only an end code that decides the wrong way.

Residual bisection missed its flip point
----------------------------------------

At ss, one mismatch sample trimmed with a clocked step of about 1.5 mV a code, and its flip point lay 17 mV from the one that the nominal LSB predicts, outside a bracket of ±16 mV. The bracket is now ±32 mV.

Trim search misled by DAC settling
----------------------------------

With three decisions a step, one ss sample ended 5 codes off with a residual of 9.9 mV, because after the first 17-code step of the segmented tdac the first two windows still decided the old way. The bench takes seven decisions a step and prints the decisions outvoted; the logic's 64 outvote such settling.

Latch check blind to an incomplete always_comb
----------------------------------------------

Yosys with read_slang turns an always_comb that leaves a variable unassigned into a combinational loop rather than a latch cell, so a check on latch cell types passed such a block. ``make lint`` now runs ``check -assert`` after synthesis as well, and a case of each kind in tests/cases must fail it.

Word-clock registers unknown after a reset held from time zero
--------------------------------------------------------------

clk125 does not toggle during reset, so its registers rely on the asynchronous reset edge, and in Icarus a reset held low from time zero has none. The benches assert reset with an edge, and rx_ctrl releases it through two clk250 flops.

Levels lost between coarse CTLE codes
-------------------------------------

In the model's synthetic long route the outer level moves from about 98 to 187 codes between CTLE codes 2 and 12, more than 32 whole-code updates can follow, so edges would have been bisected around stale levels. Coarse visits now start from the levels that LEVEL found, fine visits from the best code's, and acquisition ends once a window of 16 updates moves each level by 8 steps or fewer.

Two adders in a 4 ns path to the code registers
-----------------------------------------------

The first cut formed each code from the search probe's adder, the threshold product and the trim adder, and the clk250 register captured it 4 ns after the clk125 edge. Thresholds and codes are now registered on clk125, so the clk250 register sees a single multiplexer, and the settling after a code change rose from 3 to 4 words. This was found by reading the synthesised paths, not by a failing run.

Scan blind where every coarse code closes the eye
-------------------------------------------------

With the short route's cursor tables clipped so that codes 0 to 11 repeat code 0 and the optimum sits at code 15, codes 2, 7 and 12 all show a closed eye and the scan stays at code 7 (code 4 at ss). The case stays in the logic bench as a listed miss. The same optimum with the tables stretched rather than clipped is found.

Level tracker judged against an assumed median
----------------------------------------------

The 1/16-code tracker case failed at 5.2 and 7.2 mV once the parameter sets were regenerated, because it measured Lt against the nominal outer level. A PRBS7 cloud of six equal post-cursors takes a few discrete values 6 mV apart, and a sign-sign tracker settles on the median of those values plus the noise, here 6 mV above nominal. The case now records the inputs of the top symbols that reach the error slicer and solves for that noisy median, and the limit stays at 5 mV (4.26 and 2.39 mV measured).

Drift line taken within one CTLE code
-------------------------------------

The model's first drift line compared the eye at the common clock delay with the best eye of the code chosen at that delay, which showed 0.2 mV at tt while the corner's own optimum was 14 mV above. The line now compares with the corner's optimum over every code and delay, and a test picks different codes at the two delays.

Half-UI shift test that could not fail
--------------------------------------

The first test of an hs(t) shifted by half a UI compared whole cursor arrays. A shift leaves that array's values in place and only moves the main cursor's index, so a sampler with its shift reversed also passed. The test now compares main cursors and requires the unshifted and oppositely shifted cases to differ by more than 50 mV.

Pad cursors of the short route out of step
------------------------------------------

The short residual path sampled the pad pulse with its own cursor indexing, and the pad pulse's bulk delay differs from the CTLE output's, so on the short route the two did not line up and the parameter-set generator stopped on its consistency check. The pad pulse is now sampled at the slicer cursors' own moments, and a test checks the alignment cursor by cursor.

Fold that dropped one cursor
----------------------------

The first linear front end folded the pulse with a non-circular correlation, which dropped the last UI of the periodic FFT pulse, and its eye differed from the first-cut window's by 0.26 mV. The fold is now circular, and a test requires the boxcar eye to equal the first-cut window's.

Integrated difference at the StrongARM edge did not predict the decision
------------------------------------------------------------------------

The first dac bench took each code's flip point from the integrated difference read 2 ps before the StrongARM edge, and the decisions contradicted it by up to 8 mV at the integrating node, growing with the code. The DAC keeps integrating until the integrator's local inverted clock turns its cascodes to the supply, some tens of ps after the edge, and the StrongARM decides on what it sees then. The bench now reads the difference at 0 to 60 ps after the edge, takes the delay at which one threshold explains the most decisions, and accepts a code only when its own windows decide 0 just below and 1 just above.

Thresholds still moving after a code change
-------------------------------------------

With the segmented tdac the first window after a one-code step across a segment boundary was off by about 30 mV at the integrating node at tt, the second by 3 to 9 mV, and the fourth still moved by up to 0.3 mV at ss. The dac bench reads a code only from its seventh window after a change (ninth after a jump of more than one segment), and a run whose difference still moves by more than 0.1 mV between the last settling window and the first readout fails. The nominal run then no longer finished within 45 minutes at tt, and it is not in the sign-off configuration until the tdac settles faster.

Static threshold sweep converged slowly
---------------------------------------

A dc sweep of the code in a deck holding both phases' channels took about 25 Newton iterations a point, and the other phase's channel, whose integrating nodes floated with its tail off, doubled the cost. The static deck now holds only the first channel's integrator and tdac, with the integrating nodes on sources, and its instances come first in the clocked deck in the same order, so under mismatch the static and clocked channels are one channel (checked by printing the delvto of three devices from both decks at one seed).

Sixteen slicer channels in one deck
-----------------------------------

A deck with two clkbufs and sixteen slicer channels took 400 CPU seconds and about 6.5 GB of memory only to be read, because reading kit device instances grows faster than their count (one slicer 1.7 s, four 14 s), and the run was killed for lack of memory. The hs(t) bench then used two decks of eight channels, each behind one clkbuf with its lane load, run one after the other (about 3.7 GB each), and a corner still cost about an hour of CPU. It now uses one deck of eight channels read once, in which each channel interleaves its DC search with impulse searches at two of the 16 offsets, under KLU with a 20 ps step limit. A corner's block measurements take 1170 to 1286 CPU seconds at tt, ss and ff (``benches/model.py``), of which the hs(t) search takes 807 to 891.

A staircase round per transient
-------------------------------

Bisecting sixteen offsets by staircases read the deck again and repeated the warm-up in every round. The hs(t) bench now pauses ngspice between windows and alters each channel's level and impulse amplitude from the decision two windows earlier, so one transient holds a whole successive-approximation search.

Sensitivity after the window closes
-----------------------------------

The first hs(t) cells spanned 0 to 640 ps from the CK pin, and at ss their integral came to 0.944 of the DC response. The slicer stays sensitive until about 650 ps: as ck_e falls, the input pair's floating sources follow the input and move the integrating-node difference by about 8.5 mV in 50 ps for a 100 mV, 40 ps impulse, and the StrongARM senses its input for tens of picoseconds after sa rises. A check that reads the integrating node with no search showed the same peak (3.2 and 3.8 /ns at 532 and 572 ps against 1.7 /ns mid-window). The cells are now 45 ps wide and span 0 to 720 ps, and the integral is 1.00 within 1.1% at tt, ss and ff.

Lane bench ran no deck from a relative run folder
-------------------------------------------------

``benches/lane.py --folder build/...`` stopped with exit status 1, because ngspice ran in the deck's folder and was given the deck's path relative to the project root. The bench now makes the run folder absolute before it writes the deck and waveform paths.

Lane stopped for memory
-----------------------

With the segmented tdac the lane's ngspice process reaches 3.3 GB even with only the written vectors saved (the netlist and models after subcircuit expansion take about 2 GB of it), and the kernel ended it when parallel runs filled the machine's 24 GB. The lane now saves only the vectors it writes. Each kit transistor instance carries its own copies of the binned models (0.86 MB an instance, 308 MB for one tdac), and reading grows faster than the instance count (one slicer channel 2.8 s, eight 61 s, the hs(t) deck with clkbuf and demux4 200 s and 3.3 GB before its first time point). With the model bench in the sign-off run beside the three lanes, six such decks would have needed about 21 GB at once, so the lane deck and the hs(t) deck now take one of the memory slots of drupa4/memory.py (as many as fit the machine at 3.8 GB each with 4 GB kept free, five on 24 GB) and wait while every slot is held.

Integrator tail headroom traded for gain and LSB
------------------------------------------------

At ss the low-side integrator tail is 44 mV into triode at the top DAC code (34 mV at slow and cold) after its tail switch was widened. The second attempt generated integ_bias at about 2 µA/µm (bias diode W 20 µm, integrator tails m = 20, dacbias replica tails W 20 µm), which left 67.6 mV of margin at ss, 51.3 mV at ss and -40 °C and 233.6 mV at ff. The integrator gain then rose from 0.555 to 0.635 at tt and to 0.744 at ff, and the droop at code 0 at ff reached 491 mV, because the wider tails fall into triode while ck is low and return their channel charge at every window start, and the clocked LSB of eight mismatch samples fell to 1.55 to 1.63 mV at ss and 1.70 to 1.80 mV at ff, below the 1.94 mV that the trim window needs. The change was taken back, and the rows ``integ_headroom`` and ``integ_headroom_crossed`` stand in signoff/pending. A third attempt must move the DAC's unit current with the gain, or keep the tail's charge off the pair's sources. The third attempt shortened the tails to W 2.3 µm and L 0.35 µm (m = 4, still 160 µA a side), whose higher threshold leaves a vdsat of 0.21 V at ss instead of 0.27 V, widened the input pair from 20 to 26 µm and trimmed the integrating capacitor to hold the gain at 0.559, with the dacbias changes of the note on the clocked LSB. ``benches/integ_op.py`` (schematic) then read 21.0 mV at ss, 52.5 mV at ss and -40 °C, 78.7 mV at tt and 181.4 mV at ff, and -45.2 mV at ss with low R and C, which is not a row. The wider pair adds about 30% to the CTLE's load and the short tails have about 2.2 times the threshold mismatch of the long ones. In the sign-off benches (see the note on the clocked LSB) the change closed the model's long-route eye at ss further and the lane at ss failed its training and made 10 symbol errors, so it was taken back.

DAC mismatch bench not robust at ff
-----------------------------------

In eight mismatch samples at ff, run with the integ_bias change of the previous note, one run stopped on its settling check (the integrated difference still moved by 0.18 mV a window at a steady code) and another read an LSB of -6.9 mV with 511 reversals, which no static sweep of that sample supports. The bench took each code's threshold by extrapolating two readouts 2 mV apart to the flip difference of code 0, read 20 ps after the StrongARM edge, and checked only the sign of the gain, so a flat pair of readouts could give any threshold. The flip difference also moves with the code (in ff sample 1 about +6.5 mV at code 0, +9.5 mV at +33 and +3.7 mV at -33). The bench now brackets every code by its own decisions. On the current circuit the old and new methods give 2.160 and 2.150 mV on ff sample 1 and 2.193 and 2.185 mV on sample 6, and the settling drift of the eight ff samples is at most 0.005 mV; neither fault was reproduced without the integ_bias change. Eight ff samples (``signoff sim signoff/drupa4.toml dac_mismatch --corner ff``) cost 612 to 700 CPU seconds each and meet every dac_mismatch row. The bench stays out of the configuration until tt and ss are run, because its 24 samples would add about four CPU hours to each sign-off run.

Nominal dac run over 45 CPU minutes
-----------------------------------

The nominal dac bench confirmed all 15 segment boundaries and the midscale carry by clocked flip points, 37 codes each after six to eight settling windows, and did not finish in 45 CPU minutes at tt. It now brackets codes 0, -1, ±33, 255 and -256 by each code's own decisions in four runs, and takes every step from the static sweep of all 512 codes through a cubic fitted to the clocked codes. A corner takes 449, 398 and 748 CPU seconds at tt, ss and ff. At ff (-40 °C) every point of the static sweep needs ngspice's fallback convergence, which takes about half of that corner's time, and the cause was not found. KLU, which halves the lane's time, stalls the static sweep (a 64-code sweep at tt took 9.6 s with SPARSE and did not finish in 600 s with KLU), so the slicer benches keep SPARSE.

CTLE common mode below its range at fast and hot, low supply
------------------------------------------------------------

At ff transistors, 1.71 V and 105 °C the CTLE output common mode is 1.057 V against the project row's 1.06 V (``make crossed``). The tail mirror gives about 1% more current per unit of bias current at fast than at slow transistors, so the common mode sits at 0.618 VDD, while the row's range is exactly 0.62 VDD at the two supply limits. Not fixed: the mirror ratio needs a few millivolts of margin at each supply limit. The case is listed in doc/crossed_corners.rst.

Integrator tail in triode at slow transistors with low poly
-----------------------------------------------------------

At ss transistors, 1.71 V, 105 °C and low R and C the low-side integrator tail is 97.5 mV into triode at the top DAC code (``make crossed``), the worst case found for the integ_headroom rows. The k·VDD/R bias raises the tail current by about 10% over ss with high R while the transistors stay slow and hot. Not fixed, with the two attempts above.

Outer symbols read as inner at tt after the tdac was segmented
--------------------------------------------------------------

The sign-off run of 2026-12-20 found 11 symbol errors at tt (7 at ss) on the first-cut codes that gave none on the first lane. Every error was a +3 read as +1 or a -3 read as -1, in both phases. The DAC was not the cause: the outer codes ±110 flip at +237.6 and -235.4 mV on one slicer channel (``benches/tdac_threshold.py --codes 0 110 -110`` at tt), against 232 mV from the first cut's 2.11 mV LSB. The window was the cause. The first cut averages the CTLE output over a one-UI boxcar and put the outer level at 348 mV, while the upper data slicer's integrating-node difference at the StrongARM edge in the lane follows 0.459 times that boxcar average less 126.8 mV, which places its flip at a boxcar average of 276 mV. The model through the hs(t) measured on transistors puts the slicer-referred outer level of CTLE code 5 at the lane's delay at 300.7 mV, and the lane's middle slicer, divided by its DC gain, shows 298.0 and -298.7 mV. The hs(t) measured at tt (16 offsets bisected through clkbuf, ``benches/model.py``) is far from a boxcar: about 0.8 /ns over the first 60 ps after the CK pin, 1.3 to 1.5 /ns through the window and 2.7 to 3.3 /ns in the 50 ps around its end, so the boxcar overestimates the outer level by about 16% and the thresholds at 2/3 of it sat too far out. Which change since the first lane moved hs(t) was not isolated. The lane now takes the codes that rx_ctrl trains on the model of the blocks measured at the corner (``benches/lane.py``), and the first cut is kept only as ``--firstcut``. At the old clock delay of 1670 ps the trained codes still gave 3 errors at tt, where the model's worst-case eye is about 5 mV; at the 1655 ps that the phase choice on the three corners' blocks gives, they gave none. The lane runs of this analysis wrote their waveforms outside the repository and are not kept.

Clocked LSB below its window at ss
----------------------------------

The dac bench reads a clocked LSB of 1.863 mV at ss against 2.058 at tt and 2.200 at ff, below the 1.94 to 2.42 mV that the trim window needs. The replica in dacbias is driven across 0.3 VDD, so the unit current falls with the 1.71 V supply of ss and rises with the 1.89 V of ff, and the ratio of ff to ss (1.18) leaves only the window's own ratio (1.25) as room. Raising the drive to 0.317 VDD (common mode kept at 0.625 VDD) gave 1.950 mV at ss and 2.306 mV at ff, and 0.326 VDD gave 1.993 and 2.364 mV (``python3 benches/dac.py``, schematic); the LSB grows by about 0.83 of the drive because the degenerated replica compresses. With 0.326 VDD the lane at ss (``python3 benches/lane.py --corner ss``) made 1 symbol error instead of 4 on codes trained at CTLE code 6, but its slicer-referred inner eye agreed with the model's only within 21.1% (100.2 against 127.0 mV), against 19.99% before and a limit of 20%, so the drive was left at 0.3 VDD until the model's excess at ss is found. A second attempt shortened the integrator tails to L 0.35 (W 2.3, m 4), widened the input pair to 26 µm and the replica pair to 6.5 µm, set the drive to 0.288 VDD and the integrating capacitor to 10.4 fF a side: the dac bench read 2.150, 2.032 and 2.229 mV at tt, ss and ff, because the short tails return less channel charge at each window start, which had inflated the clocked gain most at ss. It also meets integ_headroom (see the note on the tail headroom). It was then run with the tdac sizing of the note on the first window after a segment step through the sign-off benches on the schematic (`signoff run signoff/drupa4.toml --only spec`, stopped once the lane, model, dac, offset and retime benches had reported): the dac bench read 2.140, 2.032 and 2.229 mV at tt, ss and ff, the offset after trim was at most 3.65 mV (before trim up to 60.8 mV at ss, against 43.7 mV), and on the model bench both routes settled at ss for the first time (8438 word clocks, 7.565 mV; the short route's hi_o threshold stayed 8.9 mV from its optimum from ADAPT at word 4108 until its tracked level moved one code near word 8000). The model's worst-case eye on the long route rose at tt and ff (30.4 and 58.3 mV, against 26.1 and 49.6) but fell at ss from -26.7 to -40.0 mV (BER exponent 5.70 to 4.30). In the lane at ss, rx_ctrl's training on the lane's own model at 1655 ps ended at CTLE code 12 without settling (the model's best code there is 6), and the lane made 10 symbol errors with a closed CTLE-output eye (-209.8 mV at code 12), which would have failed eye_height_slow; the lane at tt made none (agreement 15.9%). The change was taken back. Which part of the change closed the ss eye was not isolated; the wider pair adds about 30% to the CTLE's load. A further attempt needs the CTLE's bandwidth at ss checked against the wider pair before the lane is run.


Mismatch samples over their CPU budget
--------------------------------------

A dac_mismatch sample took 612 to 700 CPU seconds at ff, so eight samples at three corners would have cost about 240 CPU minutes a sign-off run. The static sweep of all 512 codes took about 336 s of it, because every point of that deck needs gmin stepping, and the clocked bisection about 285 s at 1.3 to 1.5 CPU s a window. A sample now sweeps 38 codes statically and builds every other code from the binary units' and segments' currents, failing when a measured code lies more than 0.25 LSB from that sum. Code 0 gets one wide staircase and shares its last two rounds with -33, -1 and 33, so a sample runs three clocked decks under KLU. On the eight ff samples of the earlier bench, with the same seeds and circuit, the boundary steps agree within 0.024 mV and the LSB within 0.0071 mV, and a sample costs 192 to 213 CPU s at ff and 152 to 173 at tt. At ss one sample stops on the settling check whatever the number of settling windows: its settling level sits on the flip point, its decisions alternate, and each window's integrated difference moves by 0.1 to 0.2 mV with the decision before it, which the 0.1 mV check reads as unsettled.

Long channel closed at ss
-------------------------

At ss the model's worst-case slicer-referred eye on the long route is closed at every CTLE code and clock delay that it tries (-26.7 mV at code 6 and 1655 ps in the sign-off run of commit 224838d, BER exponent 5.70). At code 6 the pulse at the slicer has a precursor of 0.102 and a second post-cursor of -0.094 against a main cursor of 0.786, and the sum of all its other cursors is 0.356 of the main one, above the 1/3 at which a PAM4 worst-case eye closes (0.325 at tt at code 9 and 0.253 at ff at code 11, read from the parameter sets of the same run). On that eye rx_ctrl's training does not settle (its thresholds do not stay within 8 mV of their optimum), so the codes that the lane at ss runs on are wherever the training stands after 12000 word clocks: CTLE code 7 and 4 symbol errors on the circuit as it is, code 12 and 10 errors with the integrator change of the note on the clocked LSB, and code 9 and 7 errors with the tdac sizing alone (both in `signoff sim` runs on the schematic). The replica drive of 0.326 VDD gave code 6 and 1 error. None of these changes aimed at the eye itself, and no attempt on it has been made; the rows ``long_errors``, ``train_settle_words`` and ``train_settle_error`` stand in signoff/pending at ss. An attempt must open the ss eye before the codes that the lane trains at ss mean anything. The hs(t) that the model bench measures (sign-off run of commit 85478bc, schematic) is low at its first cells after the CK pin: 0.85, 0.71 and 0.72 /ns at 15, 60 and 105 ps at ss (0.92 and 0.75 /ns at 15 and 60 ps at tt) against 1.2 to 1.35 /ns through the window and 2.6 to 3.6 /ns near its end. A what-if on the model with the ss blocks of that run, in a one-off script outside the repository, set hs(t) to zero below 82 ps and found the worst-case eye open at +31.2 mV (code 6, 1623 ps, BER exponent 22.2), and below about 150 ps at +55.3 mV (code 5, 1619 ps); at tt the same cuts gave +66.2 and +89.1 mV against +26.1 mV. So in the model, zeroing the first two cells of hs(t) and choosing the delay again opens the ss eye from -26.7 to +31.2 mV. They span about the clock's insertion delay through clkbuf (78.8 ps at tt and 95.5 ps at ss on clkbuf_timing), before the integrator's window proper; which part of the circuit takes in the input there has not been found, and the model's best delay would move about 30 ps from the lane's 1655 ps.

Steered window opened over 95 ps at ss
--------------------------------------

The first steered integrator took its steering clock ckb and the spill clock ckd from two local inverters of Wn 2 µm and Wp 4 µm. At ss ckb fell 64 ps after ck_e rose and ckd rose 94 ps later still, so for 94 ps the summing nodes reached both the integrating nodes and vdd and the window opened as a ramp. At the window's end ckb rose 83 ps after ck_e fell, 36 ps after the StrongARM clock, so the StrongARM decided on a node that was still integrating. These figures come from a linear impulse deck outside the repository: the aperture bench's eight channels behind clkbuf, 40 mV pulses of 20 ps through its source resistors, and the integrating-node difference read at the sa edge against a cycle without a pulse. The steering inverter is now Wn 8 µm and Wp 20 µm and closes the window about 30 ps after ck_e falls at ss, ahead of sa. The spill inverter stays small on purpose (see the note on the StrongARM's precharge).

Integrating gain halved by the summing nodes
--------------------------------------------

With the integrating capacitors of the switched-tail integrator (11 µm square) the steered integrator's DC gain at ss was 0.25 against 0.50 before, in the same impulse deck. The summing node, with the pair's drain, the DAC cascode's drain and the steering and spill switches, tracks the integrating node through the window and adds about 100 fF to it, and the window is now one UI long instead of about 1.26 UI. The capacitors are now 7.5 µm square, which gives 0.53 at tt, 0.41 at ss and 0.66 at ff, with a droop of 0.58 V at ff at code 0.

Pair's gain peaking at the window's edges
-----------------------------------------

With the tails on all the time, hs(t) in the impulse deck at ss showed a lobe of -0.74 /ns just before the window and 1.7 times the mid-window sensitivity in its last 60 ps. The capacitance at the pair's sources raises its transconductance above the degenerated DC value for some 40 ps after an input edge, and the excess returns as a negative tail: an input just before the window lost its positive part and kept its tail inside, and one just before the end kept its positive part and lost its tail. A capacitor of about 8 fF from each gate to its own summing node cancels that first moment (2 µm square MIM). The pre-window lobe fell to -0.26 /ns and the end of the window to at most 1.3 times the middle at ss. A 1.5 µm capacitor left about half of the lobe.

StrongARM precharge inside the window
-------------------------------------

Three attempts moved the reset's release onto sa, so that the StrongARM would precharge while the reset still held the integrating nodes. With three inverters from sa the reset released 140 to 190 ps after sa fell at ss, after the window had opened. With one inverter, and sa from a nor of ck_e and the pin, the StrongARM was still precharging its latch nodes when the reset let go, and the integrating nodes kept up to ±0.4 mV of the previous decision into the next window at ss, a memory of about 1 mV at the slicer input. All three are in the impulse deck. The reset is again released from pre_e and pre_o, and the spill inverter is slow enough that steering and spill both conduct for one stage at the window's start. While they do, the integrating nodes stay tied to vdd, and that is when the StrongARM precharges. After a window of 4 mV the next window moved by 0.03 mV at ss.

LSB 18% high with one window for the DAC and the pair
-----------------------------------------------------

On the steered integrator the clocked LSB from codes ±33 read 2.540 mV at tt and 2.547 mV at ss (``python3 -m drupa4.blocks``), above the 2.42 mV that the trim window allows. The DAC had been steered on the local ckb while the switched-tail pair took in input for about 1.26 UI, which made the LSB at the slicer input that much smaller. The tdac reference now has 44 units instead of 37, which scales the unit current by 0.84. The DAC's transfer also became nearly linear: the top code sits 2% below 255.5 LSB at tt and ss, where it sat 9 to 12% above.
CTLE-output eye taken half a period after the pin
-------------------------------------------------

On the steered integrator the lane at ss (``signoff sim signoff/drupa4.toml lane --corner ss``, delay 1676 ps, CTLE code 6, schematic) made no symbol error and its slicer-referred inner eye agreed with the model within 2.8%, but the worst CTLE-output eye read 24.2 mV against the 45 mV of eye_height_slow. The bench sampled the CTLE output half a UI after each clock pin's rising edge, while the integrating window now lies one clkbuf insertion later, between the local clock's edges (about 103 ps later at ss and 85 ps at tt). Sampled over shifts from that point on the same waveforms, the ss eye rose from 24 mV to 178 mV 60 ps later and stayed above 120 mV to 160 ps, while the tt eye peaked at the old point. The eye is now taken at the centre of each integrating window, between the rising and falling crossings of its phase's local clock, which gives 147.5 mV and 0.545 UI at ss and 149.3 mV at tt on the same waveforms (the odd phase's clock taken as the even one's complement, since those runs did not save it).

Mismatch boundary step above 4 mV after the reference of 44 units
-----------------------------------------------------------------

On the steered integrator with the tdac reference of 44 units, mismatch sample 1 of the dac_mismatch bench gives a largest boundary step of 4.071 mV at tt and 4.300 mV at ff against the row's 4 mV, where the switched-tail integrator with 37 units gave at most 2.97 and 3.27 mV over all eight samples (``signoff sim signoff/drupa4.toml dac_mismatch --corner C`` on commit 175f800). The other seven samples stay within 4 mV at both corners. At ss five of the eight samples stop, because the clocked bisection reads decisions that are not monotonic within 0.25 mV (0 at -47.81 mV and 1 at -48.04 mV in sample 2), so no ss figure was measured. The cause of the larger step was not isolated: the LSB at the slicer input rose by about 5% and each unit now runs at about 16% less current, which raises its current mismatch, but neither was separated in a run. No attempt on it has been made.

Sign-off run out of memory with five slots
------------------------------------------

In the whole sign-off run on a clean clone of commit 59d28ee, the kernel ended the lane bench's hs(t) deck at ss when the machine's 23.6 GB ran out. Five slotted decks of about 4 GB each were running (the hs(t) deck of the steered integrator reads 4.07 GB, against about 3.5 GB before), beside the dac, retime and model dac decks, which take no slot and held about 4 GB together. The memory slots now count 4.3 GB a deck and keep 6 GB for the decks without a slot, which gives four slots on this machine.

Time step too small in the clock window deck
--------------------------------------------

The clock window deck, run first with the lane's step options (a charge tolerance of 5 fC and steps of at most 5 ps), stopped 25 ps into its transient at tt with a time step too small at the source of a tdac unit in the odd error channel. It now takes the options of the hs(t) deck (gear and KLU with the default charge tolerance, steps of at most 20 ps), and runs at tt, ss and ff. Which of the two changes cleared the stop was not isolated.

At ff the deck's operating point needs true gmin stepping after dynamic gmin stepping fails. The product's deck then runs, but on a copy with the planted fault ``clkbuf_late_window`` the transient stopped 0.5 ps in with a time step too small at a code source of the odd error channel. With source stepping in place of gmin stepping (``gminsteps=0``) the faulted deck ran and read an insertion of 168.6 ps, but the stepping met a singular matrix on the way and the transient took about twice the iterations, so the bench keeps gmin stepping. The fault is judged at tt, where dynamic gmin stepping solves the operating point of both decks. Not resolved.

On the lean tdac the product deck at tt stopped in the same way, 0.34 ps into its transient at the line source of bin4 of the odd roaming channel, after dynamic gmin stepping had completed (``signoff sim signoff/drupa4.toml clock_window --corner tt`` on commit 2336b27). The lane's charge tolerance and reltol did not help. Source stepping (``gminsteps=0``) finished the transient but met a singular matrix at the odd error channel's integrating node on the way, which the bench reads as a failure. Under the sparse solver the operating point and the transient went through without a warning, so the bench now leaves KLU out.

Held node on a steering switch gate
-----------------------------------

The lean tdac latches each line with a transmission gate and one inverter: the held node drives the idacp switch and the inverter drives the idacn switch (143 transistors). The dac bench at tt (``signoff sim signoff/drupa4.toml dac --corner tt`` on commit 972d300, schematic) met its rows, but the clocked step from -1 to 0 read 2.787 mV against an LSB of 2.159 mV, where the tdac with its own decoder gave 2.16 mV. In a deck of the tdac alone at tt with idacp and idacn held at 0.4 V (the window charge test of tests/test_tdac.py, with codes 31 and 32 added), the charge of one window stepped by 0.64 LSB from -1 to 0 and from 31 to 32, against 0.95 LSB for the earlier tdac. When ck rises, the pass gate's charge moves the floating held node with the line's level (77 mV up on a high line), and through the switch's gate overlap that puts a charge into idacp that depends on which lines are high.

Two fixes were tried. A weak pfet keeper on the held node (gate on the inverter output, W 0.42 um, L 1 um) left the step at 0.60 LSB. A second inverter on the idacp switch, so that both switch gates are driven nodes (183 transistors, commit 68bdc58), brought the step to 0.98 LSB in the same deck and the clocked step to 2.152 mV at tt. It failed at ss, though: the retime bench put the first window after -1 to 0 at 1.31 LSB against the row's 1 LSB (0.49 LSB with one inverter), and the dac bench stopped on decisions that were not monotonic at code -1 (0 at -0.864 mV, 1 at -1.181 mV). Raising the second inverter's trip point (pfet W 1.68 um against nfet W 0.42 um) gave 1.48 LSB. The cause at ss was not isolated, so the tdac keeps one inverter and the step error at segment boundaries stays open.

Slicer benches on their own step options
----------------------------------------

The slicer benches ran each with its own solver and time step, none with the lane's, and the operating-point bench integ_op took 445 CPU seconds at tt for two transients of 14 windows at a 2 ps step ceiling under the sparse solver. Reading its deck took about 5 CPU seconds of each transient's 210, and the margins settle from the second window (within 0.1 mV at tt and at ss and -40 °C). integ_op and the dac bench's clocked decks now take the lane's options (gear, KLU, a 1 ps first step, a 20 ps ceiling and a charge tolerance of 5 fC), where they repeat the figures, and retime and the offset benches keep their own step under KLU, where they do not. integ_op runs six windows and fails when a margin still moves by more than 0.5 mV between the last two. Each pair of runs below is ``signoff sim signoff/drupa4.toml BENCH --corner tt -j 1`` on the schematic (offset with ``--samples 2``), before on commit dd8b01a and after on the commit named, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - bench
     - figures before
     - figures after
     - CPU s before
     - CPU s after
   * - integ_op (5c986a6)
     - margin_min_mv 11.9, topcode droop 287.8 mV
     - 11.9, 286.5 mV
     - 445.2
     - 54.9
   * - retime, lane's options (77a3bbd)
     - sign_step_error_lsb 0.2748, segment_step_error_lsb 0.1552, wide_step_first_error_lsb 2.7668, the others as after
     - 0.3608, 0.1087, 2.7317, window_held_difference_mv 0, wide_step_settled_error_lsb 0.0025
     - 276.2
     - 176.0
   * - retime, KLU alone (39bfecf)
     - as above
     - the same figures
     - 276.2
     - 161.8
   * - dac (1c5222e)
     - lsb_mv 2.1591, step_max_mv 2.162, spans 545.26 and 545.41 mV, clocked_drift_max_mv 0.006
     - the same brackets and figures, drift 0.021
     - 494.4
     - 454.9
   * - offset_sending, lane's options (77a3bbd)
     - pretrim_mv 0.377, residual_mv 0.1983
     - 0.377, 0.1981
     - 260.6
     - 329.0
   * - offset, lane's options, samples 1 and 2 (77a3bbd)
     - pretrim_mv 26.56 and 20.79, trim_code -12 and -10, residual_mv 0.220 and 1.640
     - 29.56 and 22.79, -14 and -11, 0.589 and 2.315
     - 92.3, 112.4
     - 160.0, 177.7

The retime figures compare a stepped channel with a held one in the first window after the step, and the lane's options moved two of them by 0.06 to 0.09 LSB. The bench run under gear at a 2 ps ceiling read 0.2782, 0.1715 and 2.7750 LSB, so the trapezoidal rule at its 10 ps ceiling is the closer, and retime keeps its step and takes only KLU (the 2 ps run is ``benches/tdac_retime.py --corner tt`` with the options replaced, outside signoff, 480.1 CPU seconds). The offset bench already ran each sample as one transient in the shared library, under KLU. The lane's options moved sample 1's offset before trim by 3.0 mV and cost 60 to 75% more CPU, and a run of that sample under gear at a 2 ps ceiling read 27.56 mV, trim code -13 and a residual of 0.89 mV (653.1 CPU seconds), so the bench's own trapezoidal 25 ps step is the closer and both offset benches keep it. The five integ_op runs of the sign-off (tt, ss, ff, ss at -40 °C and ff at 105 °C) took 275.7 CPU seconds together after the change and gave margins of 11.9, -55.9, 109.4, -44.5 and 83.3 mV, which repeat the figures in signoff/pending to 0.1 mV.

Mismatch samples at ss stopped on reversed decisions
----------------------------------------------------

At ss five of the eight dac_mismatch samples stopped because a code's third staircase round contradicted the bracket of its second by more than the 0.2 mV taken as the width of a flip (sample 2: 0 at -47.81 mV, 1 at -48.04 mV, ``signoff sim signoff/drupa4.toml dac_mismatch --corner ss --samples 2`` on commit dd8b01a). Its last clocked deck was run again with the lane's options and with a 2 ps step ceiling under gear (6570 and 31062 time points). Under the trapezoidal rule with a 20 ps ceiling a window's integrated difference came out up to 0.27 mV from the 2 ps run, 0.17 mV of it in the window after a decision 1, and the difference at which the StrongARM flipped lay 1.2 to 1.3 mV lower at codes ±33 and at least 0.3 mV lower at code 0. With the lane's options the differences agree with the 2 ps run within 0.03 mV, and the flip lies within about 0.5 mV of it. The rest is in the circuit at every step setting: a decision taken within about 0.05 mV of the flip leaves the next window's integrated difference 0.1 to 0.15 mV lower, so a staircase finer than that reads the flip twice.

A sample now bisects codes 0, -1, 33 and -33 in one transient in the ngspice shared library. A decision steers the window after next, so each bisection step is a readout window and a conditioning window, which sits 4 mV under the lower of the two levels that the next readout can take. Each code first settles for five windows 4 mV under its bracket, where they decide 0, and a difference still moving by 0.1 mV between the last two is an error. One conditioning window 4 mV under the first readout follows them. Code 0 is bisected over ±128 mV in 11 steps and the others over ±16 mV in 7, 88 windows against about 126 in three decks before. Each window's code, level, decision and integrated difference is written to sample_windows.txt in the run's folder.

Two earlier placements failed at ss, and both show that a window keeps about 1% of the integrated difference of the window before it. With the conditioning windows under the bracket's low end, up to 130 mV from the readout, the first readout of sample 8 after its warm-up at -131 mV read 0.55 mV low at the integrating node against the readouts that followed, was decided 0, and bounded code 0's flip from below, so that code 0 came out at 0.76 mV where the final placement finds -0.37 mV (a fit residual of 0.88 mV, then 0.07 mV). With the settling windows 4 mV under the first readout, samples 1 and 8 settled on their flip at code -33, where the decisions alternate and the settling check read 0.45 and 0.49 mV.

With this placement the eight samples at ss finish (``signoff sim signoff/drupa4.toml dac_mismatch --corner ss -j 1`` on commit a82f0d9): largest boundary step 1.87 to 3.76 mV, no reversal, LSB 2.061 to 2.233 mV, and 136.7 to 164.3 CPU seconds a sample (1177.6 in all). Sample 1, which finished before, reads a boundary step of 3.762 mV and an LSB of 2.210 mV against 3.646 and 2.217 mV in 208.7 CPU seconds on commit dd8b01a, within the 0.30 mV half width of its old brackets (0.125 mV now). At tt and ff the same bench reads a largest boundary step of 4.099 and 4.683 mV (sample 1's clocked midscale carry, where the old brackets read 4.071 and 4.300 mV on commit 175f800), no reversal, and LSBs of 2.033 to 2.225 and 2.017 to 2.246 mV, in 138.2 to 160.5 and 172.7 to 201.7 CPU seconds a sample. The 24 samples took 64.2 CPU minutes on a machine shared with other runs.

Lane transient at 8 CPU seconds a bit
-------------------------------------

The lane at tt spends about 8 CPU seconds on each compared bit, about three times what a sign-off run of 40 minutes on 8 cores leaves it. Step and solver options were tried on a short plan, 32 preamble and 16 compared symbols (38.7 ns), with the codes that rx_ctrl had trained at tt held fixed (CTLE 6, hi, mid and lo 118, -1 and -119 even and 118, -2 and -119 odd, roam at mid), from ``lane.deck`` on commit dd8b01a with the option words below added to its ``.options`` line (schematic, other runs sharing the machine). Iteration counts do not depend on the machine's load, so they are given beside the CPU time. The reltol 2e-3 run below was repeated by mistake (a second reltol word on the same line, which ngspice ignores) with identical iterations and waveforms in 760 instead of 958 CPU seconds, so CPU times in this note vary by about 25% with the load.

Reading the deck took 270 to 320 CPU seconds of every run (about 70% subcircuit and parameter expansion), and device evaluation took 76% of the transient. With the options of dd8b01a (gear, KLU, chgtol 5e-15, reltol 1e-3) the transient took 812 s with 22,854 iterations over 4,628 accepted and 1,129 rejected time points. The results of the other runs are listed against it.

* ``itl4=40`` repeated every waveform and every count exactly, so the rejected time points come from the truncation error and none from Newton failures.
* ``bypass=1`` cut the transient to 581 s, but the operating point's dynamic gmin stepping failed, clk250 started in the other state, the CTLE output moved by up to 0.77 V and 9 of 16 symbols were wrong. It was not taken.
* ``reltol=2e-3`` took 670 s and 17,692 iterations (3,729 accepted, 544 rejected). The eye at the CTLE output read 195.7 against 196.0 mV and 0.725 UI as before, the energy 6.890 against 6.888 pJ/bit, and the middle even slicer's integrating-node difference at the StrongARM edge stayed within 1.1 mV (0.43 mV rms).
* ``reltol=2e-3 trtol=14`` took 547 s and 14,800 iterations, with an eye of 196.1 mV and 6.892 pJ/bit, but the integrating-node difference moved by up to 3.2 mV (1.3 mV rms) and StrongARM edges by up to 1.8 ps.
* ``method=trap reltol=2e-3`` took 555 s and 14,614 iterations, with an eye of 197.1 mV and 0.727 UI and the integrating-node difference within 2.0 mV (0.88 mV rms).

The lane takes reltol 2e-3 (``Plan.reltol``), the only change that kept the integrating nodes within about 1 mV, which is about 1% of the lane's slicer-referred inner eye after the integrator's gain of 0.55. The whole lane at tt was then run twice on commit 8474d04 with the codes trained on the blocks of the model bench run above (``python3 benches/lane.py --corner tt --blocks FOLDER/blocks.json``, schematic, hi, mid and lo 117, -1 and -118 even and 117, 0 and -118 odd, CTLE 6), once at reltol 1e-3 through a driver that set it.

=======================================================  ================================  ================================
figure                                                   reltol 1e-3                       reltol 2e-3
=======================================================  ================================  ================================
symbol errors of 127                                     0                                 0
CTLE-output eye height, width                            149.4 mV, 0.676 UI                149.1 mV, 0.675 UI
energy                                                   6.900 pJ/bit                      6.902 pJ/bit
slicer inner eye, lane against model                     190.45 against 203.70 mV (6.50%)  190.40 against 203.70 mV (6.53%)
pad mean over the preamble                               -0.787 mV                         -0.796 mV
accepted time points                                     11,400                            9,133
CPU seconds of the bench (training, reading, transient)  2026                              1689
=======================================================  ================================  ================================

The middle even slicer's integrating-node difference at the StrongARM edges stayed within 1.4 mV (0.43 mV rms) of the run at 1e-3. At 1e-3 the transient took 1747 s (6.9 s a compared bit, 56,639 iterations), and at 2e-3 about 1370 s (5.4 s a bit), so the lane still needs the leaner tdac to come near 3 seconds a bit. The README's tt figures (149.3 mV, 0.68 UI, 6.90 pJ/bit, 190.4 mV lane eye) are repeated, while the model's inner eye of 203.7 against 205.4 mV comes from the newer block measurement, not from the step options.

The hs(t) deck was also run with the lane's chgtol of 5e-15 (``benches/aperture.py`` through a driver that added it, tt). It had reached 25.3 of its 30.3 ns after 16.9 CPU minutes, where the deck without it had finished in 17.7, because 5e-15 lies below ngspice's default charge tolerance of 1e-14 and so shortens the step. It was stopped. With reltol 2e-3 instead it took 26,249 iterations and 7,556 accepted time points against 27,315 and 7,739, because the step there is set by the impulses' corners, while its cells moved by up to 3.5% (111 ps cell 1.080 against 1.120 per ns) and its integral from 0.998 to 1.001, more than the 1.8% resolution of a cell. The hs(t) deck keeps its options. The dac decks at reltol 2e-3 (``blocks.dac_transfer`` at tt through a driver) took 519 against 510 CPU seconds and moved the flip point of code 255 by one bracket (542.7 against 539.9 mV), so they keep theirs as well.

Model bench CPU time
--------------------

The model bench at tt (``signoff sim signoff/drupa4.toml model --corner tt --out build/runs/model_tt`` on commit dd8b01a, schematic) took 1886 CPU seconds and 22 minutes of wall time beside other runs, against 19.5 CPU minutes on a quieter machine, and repeated the figures of the README (hs(t) integral 0.998, 0.018 outside the window, drift -10 ps, both routes settled at 3825 word clocks within 5.681 mV). The block measurement took 1776 s of it: the hs(t) deck 1060 s, the dac decks 510 s, the ac sweeps 184 s, the CTLE's DC transfer 19 s and the short switch's residual 3 s. The model and the training of both routes in Icarus took the remaining 110 s. The hs(t) transient of 30.3 ns took 7,739 accepted time points (3.9 ps on average against its step limit of 20 ps) and 27,315 iterations. Its eight channels' searches fill all 27 measuring cycles, nine DC and eight or ten impulse decisions each, so no cycle can be cut without coarser resolution than the one set by the eye (1.8% an impulse, 0.5% of the lift on the DC flip).

Training at ss on the lean tdac's blocks
----------------------------------------

In the sign-off run on a clean clone of commit 2fe33f0 the model bench at ss trained neither route. On the long route (CTLE code 5 at the model's own best delay of 1703 ps) rx_ctrl reached ADAPT at 3972 word clocks but kept a threshold 404 mV from its target until the end of the 12,000-word trace, and on the short route it timed out in SCAN at 6145 words with its top level clamped at code 255. The lane bench of the same run, which trains at the lane's delay of 1676 ps on its own measurement of the same blocks, settled at ss in 5401 words within 6.6 mV, and the model bench settled at tt and ff (3759 and 3734 words). The model bench run again on the same blocks file with `python3 benches/model.py --corner ss --blocks FILE`, once on this commit and once on commit dd8b01a (rx_ctrl with its nine-bit code outputs and the logic before the lean tdac), gave the same figures to the last digit, so the change comes from the blocks measured on the lean tdac at ss (LSB 2.138 mV against 2.166 mV, hs(t) integral 1.005 with two cells bounded at the floor) and not from the decoder in rx_ctrl. The causes are below.

The two routes failed for different reasons, both in rx_ctrl. On the short route the scan visited CTLE codes 7, 2, 12, 0, 4, 1 and 3, and at codes 3, 4, 7 and 12 the outer clouds straddled the reach of the error slicers. The even error slicer carries a trim of 16 codes for its 35.9 mV offset, so its code saturates at 255 once Lt passes 239, and a few top symbols of each PRBS7 period still fell inside that reach. The level sat at 253 to 255 codes with mostly outward votes. The clamp detection needed 16 outward updates in a row at code 255, which the spread inward votes never allowed, and the level never settled either, so SCAN waited at code 3 from word 3311 until its time-out. A level now counts as clamped when it sat at code 255 as a window of 16 updates began and the window's votes push it out by more than the 8 steps that a settled level may drift. At the clamp every window therefore ends settled or clamped. The logic bench case ``test_short_route_level_straddling_the_clamp`` builds a cloud whose inward votes never leave 16 outward ones in a row. rx_ctrl of commit cb9476d timed out in SCAN on it at every corner, and now scores the code closed and reaches ADAPT.

On the long route rx_ctrl reached ADAPT at CTLE code 5 with hi_e 8.5 mV and hi_o 7.8 mV above their optimum. Several small terms added up. The tracked levels sat 2.5 mV (top) and 1.8 mV (bottom) beyond the model's outer level of 423.4 mV, because a sign-sign tracker settles on the median of the PRBS7 cloud. The reset CUBIC (-2.2e-7 per code² against -3.9e-7 fitted at ss) put hi 1.1 mV high, and equal level spacing against the measured outer-to-inner ratio of 3.04 another 0.95 mV. The hi_e trim landed one code above its offset (3.1 mV), and rx_ctrl read the top level 1.8 mV above the error slicer's threshold. That last term was a fault in the placement. The error slicer applies Lt + t, and because the DAC compresses near the top of its range, a trim of 16 codes is worth 1.8 mV less at code 219 than at code 0 where the trim search found it. The thresholds now map each level forward at the code that its error slicer applies and take off the trim, so the levels are read in volts at the slicer. The logic bench case ``test_thresholds_through_the_error_trims`` places the thresholds with error trims of up to 33 codes at each corner's CUBIC. rx_ctrl of commit cb9476d missed the voltage midpoints there by 4.79 mV at ss and 2.91 mV at tt, against the 2 mV of the case.

On the blocks files of the sign-off run of commit 2fe33f0 (schematic), the model bench (`python3 benches/model.py --corner C --blocks FILE` on commit ac01c2e, figures of the model) settled at every corner. At ss the long route settled in 4312 word clocks within 6.74 mV at CTLE code 5, and the short route in 2998 within 7.57 mV at code 2, the model's own best code there. At tt it gave 3759 words within 7.04 mV and at ff 3734 words within 7.23 mV, as on commit cb9476d with the same files. The lane's training at its delay of 1676 ps at ss (the lane bench's trained_codes on the same file) gave 5401 words within 6.64 mV and the codes of the sign-off run. The median, CUBIC, spacing and trim terms remain, so the margin at ss is small: 1.26 mV on the long route and 0.43 mV on the short one.

More simulators than cores
--------------------------

In the sign-off run on a clean clone of commit 2fe33f0, up to eight benches ran at once and the lane and model benches each ran two ngspice processes (the hs(t) session and the other block decks beside it), so 11 to 13 simulators shared the 8 cores. Copies of one blocks dac deck at tt (``ngspice -b dac1.sp``, schematic) show the cost. The deck took 27 s alone, while eight copies at once took 35 s of user time each, and twelve copies took 43 s each and finished later in total. Every simulator now holds a run slot of drupa4/cores.py, one for each core, from the start of its run to its end. Waiting runs are served by rank (lane bench, then model bench, then the rest) and then by arrival, so the lane bench, which is the run's longest chain, is not held up behind shorter benches.

End codes' first staircase off the lean tdac's transfer
-------------------------------------------------------

The block measurement starts the staircases of codes -256 and 255 on the line through the clocked ±33 codes, bent out by 7.5% because the earlier tdac put its end codes 6 to 12% beyond that line. On the lean tdac they sit 0.7 to 2.7% inside it (0.988 at tt, 0.973 and 0.978 at ss, 0.993 at ff, block measurements of the sign-off run of commit 2fe33f0), so the first staircase of each end code, which reaches 5% either way, held no flip and the search spent a fifth deck moving both. The staircases now start 1.5% inside the line. ``blocks.dac_transfer`` through a driver at tt, ss and ff on commit 128f9cf then took four decks at every corner (199 to 223 CPU seconds with two runs sharing the machine). The end codes' flips moved by at most 1.5 mV (540.1 against 541.6 mV for code 255 at tt, -533.4 against -531.0 mV for code -256 at ss), inside the spread of the two staircase placements. On the sign-off run's block files with these four flips put in, the model bench settled at tt, ss and ff in 3759, 4312 and 3734 word clocks within 7.04, 7.71 and 7.28 mV (against 7.04, 7.57 and 7.23 mV), and the lane's training at 1676 ps gave its codes of before at tt and ff and hi and lo one code nearer the middle at ss (139 and -141 against 140 and -142).

Sign-off run near 40 minutes
----------------------------

The whole sign-off on a clean clone (``bash .ci/run`` with an empty HOME, 8 cores) took 35 min 41 s on commit 9236a32, 40 min 8 s and 43 min 21 s on commit 37e211c, and 42 min 9 s on commit 1d807c3, against the aim of 40 minutes. The first run of 37e211c started while other simulations were still finishing on the machine, which stretched its sizing and pytest from about one to 2.7 minutes. The benches and faults took 256 CPU minutes in the first run and 272 to 280 in the later ones, and the same benches took more CPU time where more of them overlapped (the offset samples 21.7 CPU minutes in all in the first run and 28 to 29 in the later ones, the dac_mismatch samples 26 to 35). With the cores busy throughout, the rows' check cannot end much before the benches' CPU minutes divided by 8, about 33 minutes, and the lane bench at ff, the longest chain, ended 28 to 35 minutes into the runs. The sign-off also starts dac_mismatch and integ_op last, which leaves a tail of four to five minutes. The run slots beyond the cores for the lane's hs(t) session and transient (commit 1d807c3) did not shorten the run measurably. What keeps the run near 40 minutes is the work itself: the block measurement that the lane and model benches each make at every corner, the lane transients and the 48 mismatch samples.

Every CTLE code sampled on the time axis of code 15
---------------------------------------------------

The pulse of each CTLE code comes out of the FFT on a time axis that carries that code's own bulk delay, from 499 to 519 ps on the long route at tt, and the model scanned every code on the axis of the last one, code 15. Each code was therefore taken late by the difference of the two delays (17 ps for code 5, 15 ps for code 6, 9 ps for code 9), which moved each code's best delay, the one delay of `make phase` and the cursors handed to rx_ctrl by the same amount. Each code's slicer-referred pulse is now rolled onto the first code's axis, which is exact because the pulse is one period of a periodic waveform, and a test scans two codes that differ by 20 ps of delay alone.

On the block measurements of today's circuit at tt, ss and ff (`python3 -m drupa4.blocks --corner C --out FILE` on commit 1ff7a5e, schematic), `make phase` gave 1679 ps before the fix, with own best delays of 1670, 1703 and 1634 ps and margins of 17.8, 5.4 and 16.7 mV. After it, `make phase` gives 1665 ps, own best delays of 1655, 1680 and 1627 ps and margins of 17.0, 9.1 and 19.0 mV (figures of the model). At the old delay of 1676 ps the ff corner would have kept only 1 ps of model_phase_drift, so the lane's delay is now 1665 ps. There the model bench (`python3 benches/model.py --corner C --blocks FILE` on the tree of commit 8a7574f) gives a drift of -10, 15 and -38 ps, settles both routes in 3650, 3442 and 3780 word clocks within 6.21, 7.41 and 6.00 mV, and gives ber_slow 51.5 at ss.

The lane on transistors at 1665 ps with the codes trained on the fixed model (`python3 benches/lane.py --corner C --blocks FILE --delay 1665` on the code of commit 8a7574f, schematic, 127 symbols a corner) made no symbol error at tt, ss or ff. It ran CTLE codes 6, 6 and 8 and read eye heights of 151.6, 155.4 and 127.9 mV, eye widths of 0.65, 0.54 and 0.70 UI, 6.78, 5.72 and 8.11 pJ/bit, and inner eyes within 0.6%, 3.7% and 2.7% of the model's (205.0 against 203.7 mV at tt). Its own training took 3494, 6917 and 3222 word clocks within 6.42, 6.10 and 7.02 mV.

CTLE code of the scan above the model's worst-case code
-------------------------------------------------------

rx_ctrl picks its CTLE code on a statistical eye. SCAN visits about six codes coarse to fine, bisects the six eye edges of each with the roaming slicer on a dwell of 16 words of PRBS7, and keeps the code whose worst edge pair is widest in whole DAC codes. The model's code is the one with the largest peak-distortion eye, which adds the magnitude of every cursor at its worst sign, a pattern that PRBS7 never sends. On the long route the PRBS7 eye is flat over two or three codes near its top while the worst case falls steeply, so the two choices can part.

On the block measurements of commit 1ff7a5e at the lane's 1665 ps (`python3 benches/model.py --corner C --blocks FILE` on the tree of commit 5e73e5c, figures of the model), the model bench trained code 6 at tt and ss, the model's best worst-case code at that delay. At ff it visited codes 7, 2, 12, 5, 9, 8 and 10 and trained code 9, two above the model's code 7. There the worst-case eye is 37.7 mV at code 9 against 66.2 mV at code 7 (BER exponents 50.7 and 91.5), while the model's noise-free PRBS7 eye over two periods is 148.1 against 160.7 mV. The lane bench's own training on the same file (no channel offsets) visited 7, 2, 12, 5, 9, 6 and 8 and trained code 8, where the worst case is 50.9 mV and the BER exponent 67.6. Codes 7 to 9 thus lie within 12.6 mV of each other on the PRBS7 eye, and which of them wins depends on the samples that each dwell brings, with 2 mV rms of noise and the channel offsets' trim residue. The training trace keeps no score for each code, so the scan's own scores were not read. ber_slow is now taken at the code that rx_ctrl trains at the lane's delay, so a code above the worst-case best costs the row what it costs the link.

Boxcar window against the bisected hs(t)
----------------------------------------

The clock window bench now runs the model on what it measures itself at every corner (model_window_eye): each channel's hs(t) is a boxcar of unit area between the midpoints of its integrator's local steering clock, and the channel and every CTLE code come from the same ac deck as the block measurements. At the lane's own delay this boxcar gave a worst-case eye of 38.1 mV at tt, 15.3 mV at ss and 36.8 mV at ff at its best codes (5, 5 and 6). At ss that is well short of the 28 mV that the static error terms of the voltage budget need, while the bisected hs(t) gives 62.2, 46.3 and 66.2 mV at 1665 ps (`signoff sim signoff/drupa4.toml clock_window --corner C` on commit 08c4545, schematic, and the model bench of the notes above). The local clock opens the boxcar 113 ps after the CK pin's rise at tt and closes it at 609 ps, while the bisected hs(t) rises through its cell at 87 to 131 ps and ends near 580 ps with a small negative cell after. The boxcar's own best delay therefore lies 13 to 31 ps ahead of the model's, and it keeps less of the eye (21.6 mV at ss against 52.2 mV at the model's own best).

The row therefore takes the best code and delay within the 50 ps of model_phase_drift around the lane's delay and holds that eye open, at least 0 mV, and the static error terms stay charged on the model bench's eyes through hs(t). On that commit it read 62.2, 21.6 and 74.0 mV at tt, ss and ff, at 3.7 to 4.0 CPU minutes a corner with the clock window deck. On a copy with tests/faults/clkbuf_late_window.patch applied the windows lagged 240.8, 299.8 and 186.7 ps at tt, ss and ff instead of 111.2, 135.6 and 84.7 ps, and the row read -64.1, -123.3 and -24.9 mV, so the fault is aimed at it in place of clock_insertion, which missed too at 212.7 ps at tt.

Integrator headroom with a quad on the bench input
--------------------------------------------------

The integ_op bench now reads the driven channel of a quad, so four integrator pairs and the other phase's channel hang on the two 500 Ω bench sources, where one pair and the other phase's channel did before. The worst margin, that of the low-side tail at the top DAC code, fell from 11.9 to 2.4 mV at tt, from -55.9 to -61.6 mV at ss, from 109.4 to 95.6 mV at ff and from 83.3 to 70.3 mV at ff and 105 °C. At ss and -40 °C the bench now settles and reads -50.1 mV (``signoff sim signoff/drupa4.toml integ_op --corner C`` on commit 4a94957, schematic). The integrating nodes fall by about 280 mV during the window and pull the pairs' gates down through their gate-drain capacitance, and with four pairs the sources restore them more slowly. At tt the probe time found inn 13.7 mV and inp 26.6 mV lower than on the single channel, while their averages over the window agreed within 0.2 mV, and the same deck with 125 Ω sources read a tail margin of 13.3 mV. The lane loads the CTLE with eight pairs, so the quad's load is the nearer one and the bench keeps its sources. The rows stay open.

Midscale carry above 4 mV at ff on a new draw of the tdac
---------------------------------------------------------

The bench channel (quad_channel) instantiates its tdac ahead of the quad, and the dac bench's static deck now holds the tdac ahead of its integrator, so that both decks still draw one tdac. The tdac's devices therefore take other values from each sample's random sequence than before. Sample 8 at ff now gives a clocked step of 4.462 mV across the midscale carry (-1 to 0) against the row's 4 mV, where it gave 3.677 mV before, and its largest static boundary step is 3.766 mV (``signoff sim signoff/drupa4.toml dac_mismatch --corner ff`` on commit 4a94957, schematic). The other seven samples at ff and all sixteen at tt and ss stay within 3.903 mV. The quad is not the cause. The bench of commit 1ff7a5e with only the tdac moved ahead of the integrator in both decks read 4.462 mV on the same sample, with the header and cells that signoff wrote for it (``python3 benches/dac.py --mismatch``, schematic). The clocked carry lies about 0.75 mV above the static one in this sample, close to the 0.35 LSB of window charge that the idacp switches' gate overlap adds at every segment boundary, so the row has little margin left against a sample whose units put the static carry near 3.7 mV. No change to the tdac has been tried, and the row is open at ff.

One-channel slicer cell kept for the hs(t) deck
-----------------------------------------------

The quad-based bench channel was first written as the cell slicer in spice/slicer.spice, with the idle reference added and qb dropped from its ports. The hs(t) deck of the block measurement instantiates slicer eight times as a one-channel cell, and both port lists held 31 nets, so ngspice would have taken the first code line of every hs(t) channel as the idle reference and shifted the other lines by one port, without an error. No hs(t) run was made on it. The one-channel cell stays as slicer for the hs(t) deck, the benches' channel is the cell quad_channel in spice/quad_channel.spice, and a test checks that the hs(t) deck's instances match the ports of slicer. With the new name the integ_op bench at tt and dac_mismatch sample 8 at ff repeated their figures (2.4 mV, 4.462 mV).

Wide integrator tails bent hs(t)
--------------------------------

The steered integrator's tails never switch, so the second attempt of the note on the tail headroom was taken up again in a new form: the tails take their gate from a diode inside each integrator at a lower density than integ_bias. At about 1.7 µA/µm with tails of W 4 µm, L 1 µm and m = 23 (commit b352e99), ``python3 benches/integ_op.py`` (schematic) read 79.1 mV at ss, 63.0 mV at ss and -40 °C, 135.8 mV at tt, 218.4 mV at ff and 225.1 mV at ff and 105 °C, and the margins settled within 0.15 mV a window by the sixth. hs(t) at ss (``python3 -m drupa4.aperture --corner ss``, with the wire loads of the next commit) then rose from about 2.2 /ns mid-window to 5.7 /ns in its last 100 ps, two cells before the window found no flip, and the integral read 1.260 with 0.075 outside the window, against 1.005 and 0.039 before. Neutralising capacitors of 2.5 and 3 µm did not help (integrals 1.204 and 1.176, 0.098 and 0.115 outside), and the dac bench at ss stopped because the integrated difference still moved by 0.46 mV a window at a steady code. The tails' 92 µm of drain on each source node bypass the 2.84 kΩ degeneration over a good part of the window. What the tails need is W/L, so the fix is a shorter L at a smaller W/L.

The variants below were run with the same commands on copies of the circuit with only the sizes of the tails, their diode and the keepers changed. At W/L 96 and L 0.5 µm (m = 24, W 2 µm) hs(t) at ss read 1.028 with 0.105 outside, and the dac bench at ss stopped on decisions that were not monotonic (0 at -71.88 mV, 1 at -72.20 mV). At W/L 92 and L 0.35 µm it read 1.002 with 0.060 outside and 15 cells. At W/L 44 and L 0.35 µm it read 1.006 with 0.032 outside, but the offset bench at ss (``signoff sim signoff/drupa4.toml offset --corner ss``) read a pre-trim offset of 66.2 mV in sample 7 against the row's 64 mV, because the tails now add a current mismatch of higher gm/ID on a smaller area. The integrator keeps W/L 44 at L 0.5 µm (m = 11, W 2 µm, commit d22ad09). On the schematic integ_op read 35.5 mV at ss, 25.3 mV at ss and -40 °C, 96.7 mV at tt and 182.5 mV at ff and at ff and 105 °C. hs(t) at ss read 16 cells, 1.003 and 0.045 outside the window, the dac bench at ss an LSB of 2.229 mV, and the offset bench at ss a pre-trim offset of at most 58.3 mV (43.9 mV before) and at most 2.01 mV after trim. Neutralising capacitors of 2.5 µm gave 0.053 outside, so they stay at 2 µm. The local reference is 2 µm wide, and its narrow width and the diode's shorter L let the tail current track integ_bias to within about 7% over the corners (120, 152 and 196 µA at ss, tt and ff, against 126, 155 and 191 µA before).

Steering clock within 8 ps of the StrongARM clock
-------------------------------------------------

The clock window bench now prints, for each phase, the rise of the StrongARM clock less the latest rise of the local steering clock ckb among that phase's four integrators, taken over every measured cycle. On commit 1ff7a5e, which had no wire load on ckb, ckd or the summing nodes, it read 10.72 ps at tt and 11.72 ps at ss (``python3 benches/clock_window.py --corner C``, schematic). With the estimated wire loads of a drawn quad (10 fF on ckb, 6 fF on ckd and on each summing node) the margin fell to 7.73 ps at tt and 7.97 ps at ss, below the 10 ps of the rows steering_margin and steering_margin_slow. The pfet of the steering inverter was widened from 20 to 28 µm, so ckb rises sooner after ck falls. On commit d22ad09 (``signoff sim signoff/drupa4.toml clock_window --corner C``, schematic) the margin read 12.80 ps at tt and 14.43 ps at ss, clkbuf's insertion 85.28 and 102.20 ps (83.06 and 99.58 ps before), and the integrating window 487.1 and 479.4 ps wide (495.1 and 489.4 ps with the wire loads and the narrower pfet). With the wider clkbuf drivers and steering nfet of the next note (commit 1feaa54, same command) the margin reads 11.68 ps at tt and 12.88 ps at ss, the insertion 80.60 and 96.59 ps, and the window 495.9 and 490.6 ps wide.

hs(t) centroid later with the low-density tails
-----------------------------------------------

On commit d22ad09 the model bench (``signoff sim signoff/drupa4.toml model --corner C``, schematic) read model_phase_drift at -24, +10 and -56 ps at tt, ss and ff, against -6, +27 and -42 ps on commit 1ff7a5e, so ff fell outside its ±50 ps. Every other model row was met. The centroid of hs(t) had moved 14.5, 12.1 and 11.2 ps later at tt, ss and ff. The cell just after the window opens lost about half its weight (1.18 to 0.62 /ns at tt), because ckb now carries a wire load, and the last cells of the window rose (2.34 to 2.50 and 2.00 to 2.23 /ns at tt) with the tails' larger drains. On hs(t) at ff alone (``python3 -m drupa4.aperture --corner ff``) the centroid sat at 325.0 ps against 313.8 ps before. A steering nfet of 12 µm instead of 8 µm brought it to 322.6 ps, and with clkbuf's pre-driver and driver also 1.3 times wider to 315.9 ps. Both are in commit 1feaa54, on which the same model bench reads -12, +25 and -44 ps, hs(t) integrals of 0.993, 1.006 and 1.000 with 0.027, 0.047 and 0.012 outside the window, and trained thresholds settled within 5.31, 7.21 and 6.65 mV after 3770, 3983 and 3749 word clocks. On commit a76abb2, which holds the same circuit, ``signoff sim`` gave integ_headroom 96.4, 35.2 and 181.9 mV, 25.0 mV at ss and -40 °C and 181.9 mV at ff and 105 °C, a clocked LSB of 2.159, 2.229 and 2.128 mV, and an offset of at most 3.37, 2.12 and 3.45 mV after trim and 31.4, 56.3 and 27.5 mV before it (27.3, 43.9 and 21.3 mV on commit 1d807c3).

Threshold outputs behind an output pipeline
-------------------------------------------

A first version of the shared transfer unit also registered the outputs of rx_ctrl_thresholds in eight stages, one adder a clock from the levels to the rounded codes, so the thresholds followed the levels eight word clocks late. On the block measurements of commit 1ff7a5e at each corner (``python3 -m drupa4.blocks --corner C --out FILE``, schematic), the lane bench's training at its delay of 1676 ps (``trained_codes`` of benches/lane.py through a driver, figures of the model) then settled on CTLE code 6 with hi/mid/lo 116/-1/-118 at tt, 6 with 144/0/-141 at ss and 8 with 102/-1/-104 at ff, against 7 with 124/0/-125, 6 with 139/-2/-141 and 9 with 108/-1/-110 on commit 1ff7a5e with the same files. The level and scan loops were tuned to thresholds that follow the levels on the next clock, and a longer delay changes which symbols each dwell classifies, so the scan scored other codes. The outputs follow the levels on the next clock again, and only the pass that places the thresholds is staged. On commit 5e63d9a the same training gave 7 with 124/0/-125 at tt, 6 with 140/-2/-141 at ss and 9 with 108/-1/-110 at ff.

A transfer pass of 190 clocks
-----------------------------

With one transfer unit mapping one level or target at a time and each bit over two clocks, a pass over the thresholds took about 190 clocks, against 27 for the five units of commit 1ff7a5e. The model bench at ss on the block measurements of commit 1ff7a5e (``python3 benches/model.py --corner ss --blocks FILE``, figures of the model) then reached ADAPT on the long route at the same word clock as before (3972) but settled only at 9725 word clocks, beyond the 8000 of train_settle_words. The bend that a pass leaves was older by the time it was applied, and the rounded hi_e code toggled between two codes, one of them 8.64 mV from its target, where on commit 1ff7a5e no threshold left 6.82 mV after word 4312. The ss long route has little margin (1.26 mV in the note on training at ss), so a slower pass tips it. With one bit a clock (about 105 clocks a pass) the bench settled at 4312 word clocks within 6.82 mV, as on commit 1ff7a5e. The unit now runs two maps at once, each on the clock that the other spends on its increment, so a bit still takes two clocks and a pass about 120. On commit 5e63d9a the model bench settled in 3759, 4310 and 3734 word clocks within 7.04, 6.82 and 7.28 mV at tt, ss and ff. The logic bench's placement cases and its CUBIC write-back case waited 64 word clocks for the thresholds, which a longer pass outlasts, so they now wait 400.

Level clamp beyond the error slicer's reach
-------------------------------------------

The error slicers apply Lt + t and -Lb + t saturated to the code range, while the levels clamped at 255 codes whatever the trim. With an error trim of +20 codes the even slicer's code saturates once Lt passes 235, every later vote is outward, and Lt ran on to 255, where the thresholds derived from it in ADAPT land about 27 mV high (design review, W6). The top level now clamps at 255 less a positive trim of its error slicer and the bottom level at 256 less the size of a negative one, and the clamp detection watches those limits. The logic bench case ``test_short_route_level_at_240_codes_with_error_trims`` puts both outer clouds of the short route at 240 codes with both error trims at +20 or -20 codes, so that one level lies beyond its slicer's reach and the other within it. On commit 5e63d9a the level beyond its reach stayed at its clamp (Lt at 235 codes, or Lb at 237 with the trim of -19 that the search found) and the other settled within 0.75 codes of 240 at every corner of the synthetic sets (``make logic``). On rx_ctrl of commit 1ff7a5e all six runs of the case failed, with the level beyond its reach at 255 codes. The beyond-clamp and straddling cases were repeated with error trims of +20 and -20 codes and pass. On the ss short route of the model bench (block measurements of commit 1ff7a5e), where the even error trim is 17 codes, the scan visited the same CTLE codes with Lt held at its clamp of 238 codes (255 before) and spent 1648 word clocks in SCAN against 2641, and the route settled at 2104 word clocks within 6.02 mV against 3124 within 7.71 mV.

rx_ctrl timing at the slow corner
---------------------------------

``make timing`` maps rx_ctrl with Yosys on the slow and fast sky130hd Liberty and times it in OpenSTA with flow/rx_ctrl.sdc, ideal clocks and a 5% derate, before any placement. On commit d81feca it read 15137 cells at ss, a worst setup slack of -14.613 ns with 1154 failing endpoints, a worst hold slack of 0.587 ns and no unconstrained endpoint; at ff it read 15120 cells, +0.676 ns setup, +0.182 ns hold and no unconstrained endpoint. One endpoint, the first stage of the reset synchroniser, has its input tied high and is counted apart. On rx_ctrl of commit 1ff7a5e, which has no clock buffer, the flow's SDC names a pin that does not exist and the target fails. With the generated clock declared on the divider register's own output instead, it read 17988 cells, -18.585 ns and 1311 failing endpoints at ss, and at ff -0.404 ns setup and -1.383 ns hold. That hold miss is the divider's own feedback, timed from the generated clock's source as data, the trap that the clock buffer removes.

The slow corner still misses by far, so the aim of no negative slack with a fifth of the period left for wires is not met. Yosys and ABC build every sum as a ripple carry chain of maj3 and a21oi cells, 0.35 to 0.9 ns a bit at ss, 100 °C and 1.60 V, so a sum of more than about ten bits does not fit one period of 8 ns. A registered 22-bit sum alone arrived at 7.8 ns in a trial. The worst paths are the threshold outputs (the levels through the 2731 multiply, the interpolation, the bend and the rounding, arriving at 22.3 ns against 7.7 ns required), kept in one clock for the reason in the note on the output pipeline, then the two stages of the transfer unit (-11.3 ns on the increment through the map select, -11.1 ns on the trial and compare), the PRBS checker's error count (-9.2 ns, 32 mismatches counted and added in one clock), the scan's eye comparison into the best-code registers (-8.3 ns) and the product stages of the third (-8.0 ns). Yosys's Kogge-Stone map for the carry chains (``synth -extra-map +/choices/kogge-stone.v``) moved the worst slack of an earlier version from -7.3 to -5.8 ns, so prefix adders alone do not close it either. The paths that are left need their sums cut into pieces of about ten bits with the carry registered, or the checker's count and the eye comparison registered, and the threshold outputs need a form that keeps their one-clock delay. rx_ctrl also stays above the aim of well under 10,000 cells, because the logic outside the threshold block maps to about 7,500 generic cells (sequencer 3112, registers 1089, the ten searches 1480, level 728, PRBS checker 630).

Stock synthesis of rx_ctrl at the slow corner
---------------------------------------------

The flow's own synth step (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... synth`` with the sky130hd defaults, NUM_CORES=2) was run on rx_ctrl of commit 36ee8fc and its 1_2_yosys.v timed with flow/sta.tcl and flow/rx_ctrl.sdc, before placement. It read 14230 cells, a worst setup slack of -20.345 ns at ss with 1113 failing endpoints and +0.376 ns at ff, and hold +0.587 and +0.182 ns. The step maps every sum onto the full-adder cells of the platform's adder map, whose carry takes about 0.9 ns a bit at ss, and the coarse ABC pass inside synth turns the Kogge-Stone carries back into ripple chains before the speed script runs. Without the adder map it read -14.130 ns at ss. With SWAP_ARITH_OPERATORS the step stops in synth_odb, which needs OPENROAD_HIERARCHICAL, and the netlist it wrote read -27.199 ns at ss and -2.992 ns at ff. The netlists of ``make timing`` up to commit 36ee8fc also held 908 lpflow cells, which the platform keeps out of the flow.

flow/config.mk therefore sets SYNTH_ARGS to -noabc and leaves ADDER_MAP_FILE empty, and flow/synth.tcl runs the same steps in Yosys on the slow or fast Liberty (the Kogge-Stone carry map, no coarse ABC pass, ABC's speed script, no lpflow or probe cell). On rx_ctrl of commit 0295f27 the flow's synth step with flow/config.mk read 16515 cells, -12.884 ns at ss and +0.854 ns at ff (it maps on the typical Liberty), and ``make timing`` read the figures in the note on rx_ctrl timing after the repairs.

Threshold outputs a clock further behind the levels
---------------------------------------------------

A version of rx_ctrl_thresholds that registered the half spacing on one clock and the interpolation, bend and rounding on the next put the threshold outputs two clocks behind the levels. On the block measurements of commit 1ff7a5e (``python3 -m drupa4.blocks --corner C --out FILE``, schematic) the model bench still settled in 4311 word clocks within 6.815 mV at ss, but the lane bench's training (``trained_codes`` of benches/lane.py through a driver, figures of the model) settled at ff on CTLE code 7 with hi/mid/lo 97/0/-98 against 9 with 108/-1/-110, and ``make logic`` failed one case with two listed misses at other figures (14.1 mV and code 7). The scan at ff compares codes whose eyes differ little, and one more clock of delay changes which symbols each dwell classifies. The outputs follow the levels on the next clock again. The half spacing is now taken a clock ahead from the levels' next values, which rx_ctrl_level puts out, and registered together with the levels, so the outputs hold exactly the values of a single clock. The placement cases of the logic bench force the level registers, so they force the next values as well.

rx_ctrl timing after the repairs
--------------------------------

On commit 0295f27 ``make timing`` read 16439 cells at ss, a worst setup slack of -8.764 ns with 1284 failing endpoints and a worst hold slack of +0.587 ns, and at ff 16409 cells, +0.854 ns setup and +0.182 ns hold, with no unconstrained endpoint and one tied endpoint at each corner (netlist before placement, ideal clocks). The PRBS checker now adds each word's mismatch count on the next clock, the half spacing of the threshold outputs is a single sum taken a clock ahead, and the transfer unit decides a bit by the sign of one sum. On the same commit the logic bench ran 86 cases with no failure and the six listed misses at their figures, and the model bench and the lane's training gave the figures of commit 5e63d9a at tt, ss and ff.

The slow corner still misses by far. The worst path runs from the word register through the level's vote, step, sum and clamp into Lt + Lb and the shift-and-add multiply of the half spacing, arriving at 16.6 ns against 7.8 ns required. The pass registers of the threshold block (the sum, the product stages, the midpoints), the transfer unit's state, the scan's eye comparison into the best-code registers and the sequencer's timer follow within 1 ns. Many of these are single sums of two registers that ABC maps as ripple chains of maj3 cells. ABC's speed script takes no delay target (the netlist came out the same with -D 1000 and -D 8000), so ABC recovers area on every path shorter than the longest one. Mapping each module apart (read_slang with --keep-hierarchy) cut the failing endpoints to 708 but left -10.3 ns, since the worst path crosses from the level block into the threshold block. The tdac registers on clk250 sample codes from clk125 registers on every edge, so the clk250 paths (-1.68 ns) carry no multicycle exception.

Two changes that keep every output of rx_ctrl the same clock by clock followed. On commit c18adf0 the level clamp decides from the step and the room between the level and its limits, both known before the sum, and the half spacing sums the shifted Lt and Lb in one tree, so no carry chain of Lt + Lb precedes the product's. ``make timing`` read 16905 cells, -8.353 ns with 1281 failing endpoints (-1.847 ns on clk250) and +0.587 ns hold at ss, and 16871 cells, +0.854 ns setup and +0.182 ns hold at ff. On commit 2bc6d63 the scan compares a code's eye with the worst round and with the best code as single sums of the two edge results, and ``make timing`` read 17140 cells, -8.181 ns with 1255 failing endpoints and +0.587 ns hold at ss, and 17110 cells, +0.854 ns setup and +0.182 ns hold at ff, with no unconstrained endpoint and one tied endpoint at each corner. Its worst clk250 path (a manual register into a tdac register) reads -0.847 ns. On both commits the logic bench ran 86 cases with no failure and the six listed misses at their figures, the model bench settled in 3759, 4310 and 3734 word clocks within 7.036, 6.815 and 7.282 mV at tt, ss and ff, and the lane's training (``trained_codes`` through a driver, model figures on the block files of commit 1ff7a5e) chose CTLE 7 with 124/0/-125, 6 with 140/-2/-141 and 9 with 108/-1/-110.

The worst path of commit 2bc6d63 is the threshold pass's sum of the two mapped levels (linear_top_q + linear_bottom_q into sum_q), which arrives at 15.9 ns against 7.7 ns required, with the half spacing 0.02 ns behind it. The same 24-bit sum between two registers, synthesised alone with flow/synth.tcl, arrives at 5.7 ns at ss. ABC's speed script maps the flattened design to the delay of its own longest path and recovers area on every other path up to that delay, so a path's figure inside rx_ctrl says little about its own depth, and a local change moves the worst slack by several nanoseconds either way. Variants of commit c18adf0 that were timed at ss but not committed read -4.224 ns with the half spacing registered from the levels (see the next note), -3.507 ns with that and the eye sums, -6.694 ns with that, the eye sums and each output's interpolation, bend and rounding written as one sum, -5.247 ns with that, the eye sums and the bend and half spacing added a clock before the outputs, and -9.993 ns on commit 2bc6d63 with the level limits registered. Writing ``&nf -D 8000`` into a copy of the speed script left the netlist unchanged, and Yosys's own ABC script with -D 8000 read -8.459 ns with 1059 failing endpoints on commit 2bc6d63.

The setup slack left at ss is spread over about 1250 endpoints. The paths that stay long under either ABC script are the levels' next values into the half spacing (a clamp decision and a sum of 14 terms in one clock, which training needs as it is), the transfer unit's square, increment and cube registers, and the product stages of the pass. Closing the slow corner needs those paths pipelined and a synthesis that keeps fast adders where they are needed, and every step has to be timed on the whole netlist. Setup at ff and hold at both corners are met.

Half spacing from the registered levels
---------------------------------------

A version of rx_ctrl_thresholds that registered the half spacing from Lt and Lb rather than from their next values, so that it trails the levels by one clock (at most two thirds of a code while tracking), read -4.224 ns at ss in ``flow/timing.py`` on a variant of commit c18adf0. The logic bench still ran 86 cases with no failure, but two listed misses moved (the bring-up with the optimum beyond a closed eye chose CTLE codes 6 and 7 at ss and tt, against 7 and 9, and whole-code tracking wandered 14.4 mV against 14.5 mV). The model bench settled in 3760 word clocks within 7.036 mV at tt, and the lane's training settled at tt on CTLE code 6 with hi/mid/lo 116/-1/-118 against 7 with 124/0/-125, the same shift as with the threshold outputs a clock further behind. The scan at tt is as sensitive to the half spacing's delay as to the outputs' delay, so the half spacing is still taken from the levels' next values.

Scan at a near tie on the regenerated parameter sets
----------------------------------------------------

The logic bench's parameter sets (tests/cases/frontend_synthetic_*.json, ``make frontend-synthetic``) were written again once the model sampled each CTLE code on its own time axis. On the new long-route sets at tt and ss the case ``test_bring_up_finds_the_optimum_at_an_end`` with the optimum stretched onto code 0 chose CTLE code 2 (``make logic`` on the merge of the repaired rx_ctrl, figures of the model on synthetic blocks). Its stretched tables give codes 0 and 1 the best table and codes 2 and 3 the next one, whose worst-case eye lies 1.4% below the best on the new sets and 2.0% below on the old ones, and a scan whose eye is statistical over a 16-word dwell cannot rank two tables that close. The rx_ctrl of commit 1ff7a5e chose code 2 on the new sets as well. The two runs stay in the bench as listed misses with that figure, and the case still fails on every other set.

Latch kick on the midscale carry
--------------------------------

With equal pass devices in the tdac's line latches, the pass pfet's channel charge lifts a high held node when ck rises, and the idacp switch carries that kick into the window. On the dac bench the clocked carry from -1 to 0 then read 2.898 mV at ff, 0.68 mV more than the LSB of 2.220 mV, and sample 8 of dac_mismatch at ff read 4.462 mV. These runs and the ones below were made on commit 854c4e0 and its variants through drivers with the bench scripts (``benches/dac.py``, ``benches/dac.py --mismatch`` with the header that signoff wrote for sample 8 at ff, ``benches/tdac_retime.py``, schematic). Only sizes changed in the third attempt, so sample 8 kept its draws there, and its static boundary step stayed at 3.76 mV.

* A kit MIM capacitor from each held node to vss (1 by 1 µm and 1.5 by 1.5 µm) took the nominal carry at ff to 2.264 mV, but it delayed the line enough that the first window after 31 to 32 at ss was 1.76 and 3.32 LSB off (the retime row allows 1), against 0.47 LSB before.
* The pass pfets on a local copy of ck with a weak pull-up (pfet W 0.42 µm, L 1 µm) closed them slowly, so their channel charge flowed back to the line. A line that changed 30 ps into the window then pulled its high held node down to 0.80 V at ff and 105 °C, below the 0.9 vdd that the latch test asks for.
* Wider pass nfets let their overlap with the falling ckb take the charge back. At 0.6 µm sample 8 read 4.211 mV with a ckb pull-down of 0.84 or 1.26 µm. At 0.84 µm with the ckb inverter as it was, a line changing 30 ps into the window pulled a low held node up by 0.34 V at ff and 105 °C, and the first window after -1 to 0 at ss was 1.26 LSB off. A ckb pull-down of 1.68 µm held the latch and read 3.709 mV on sample 8, but the dac bench at ss stopped, because a settled window still moved by 0.13 mV against the 0.1 mV that it accepts. With a pull-down of 2.52 µm the nominal carry read 1.946, 1.835 and 1.727 mV at ff, tt and ss, 0.27 to 0.47 mV less than an LSB, and dac_mismatch met its rows at every corner (3.759, 3.581 and 3.42 mV, ``signoff sim`` on commit 09a7577). The retime bench reads its errors in steps of the held codes themselves, and these had shrunk with the carry (0.663 against 1.027 mV at tt), so the first window after -1 to 0 was 1.02 LSB off at tt and 0.84 LSB at ss. The pull-up stayed at 1.68 µm, because at 2.52 µm the first window after 31 to 32 at ss moved 0.12 LSB further off.

The tdac takes pass nfets of 0.72 µm between these two widths and the ckb pull-down of 2.52 µm, with 143 devices as before (``signoff sim signoff/drupa4.toml BENCH --corner C`` on commit 4f4d5a2, schematic). dac_mismatch reads a largest boundary step of 3.96, 3.587 and 3.426 mV at ff, tt and ss, against 4.462, 3.903 and 3.843 mV with equal pass devices. At ff the worst is still the clocked carry of sample 8, 0.20 mV above its static step of 3.759 mV, so the row keeps only 0.04 mV of margin at ff. On the dac bench the clocked carry reads 2.264, 2.152 and 2.045 mV at ff, tt and ss, against LSBs of 2.2243, 2.2024 and 2.1951 mV, and every dac row is met. The retime rows are met, with the first windows after -1 to 0 and 31 to 32 off by 0.264 and 0.167 LSB at ff, 0.844 and 0.316 LSB at tt and 0.763 and 0.622 LSB at ss, against 0.148, 0.088, 0.525, 0.169, 0.594 and 0.471 LSB with equal pass devices, so the slow corners keep less margin there. The remaining margin is set by the unit matching and by how closely the pass widths cancel the kick, which the bracket of 0.25 mV on the clocked carry resolves only coarsely. The tdac's window-charge test reads 0.36 LSB across the carry at tt on this tdac and stays in as a listed miss, because its deck holds idacp and idacn at ideal sources and ends the window on ck's falling edge, so its figure follows the latch edges and moves against the dac bench's carry.


With the integrator of the notes on the wide tails and the steering clock merged in, the pass nfets of 0.72 µm put the first window after -1 to 0 at tt 1.030 LSB off against the retime row's 1 LSB (0.896 at ss), while sample 8 at ff read 3.728 mV (``signoff sim signoff/drupa4.toml BENCH --corner C`` on commit 81a2af6, schematic). On copies of that commit with every pass nfet, and the idle channels' copies of them, at other widths, the same runs read 4.212 mV at ff with 0.787 and 0.775 LSB at tt and ss at 0.56 µm, 3.961 mV with 0.868 and 0.814 LSB at 0.62 µm, and 3.961 mV with 0.927 and 0.848 LSB at 0.66 µm. In the clean-clone sign-off run of commit 5747be8 (``bash .ci/run``, schematic), with 0.62 µm, sample 8 at ss read 4.094 mV across the carry, the clock window deck at tt stopped at its first steps (time step too small at 2.6 ps), and integ_op at ff stopped because the dac cascodes' margin still moved by 0.54 mV between its fifth and sixth windows. With 0.66 µm (``signoff sim`` on a copy of that commit) sample 8 at ss read 4.094 mV again, sample 8 at ff 3.961 mV, the first window after -1 to 0 0.927 LSB at tt and 0.848 LSB at ss, and the clock window deck ran at tt. The tdac takes 0.66 µm, and integ_op now reads its tenth window, where every margin moves by less than 0.2 mV a window. None of the widths tried (0.56, 0.62, 0.66 and 0.72 µm) meets both dac_mismatch_boundary_step at every corner and retime_sign_step_error at tt, so dac_mismatch_boundary_step stands in signoff/pending with its best figure, 4.094 mV at ss. More margin on the carry needs units that match better, which also loads the unit gate line (design review, L4), and was not tried. The clock window deck stopped at tt on two circuits that differ only in these widths or in the neutralising capacitors (1.8 µm), and reltol 2e-3 did not help on the second, so its start at tt is fragile, and the trapezoidal method ran it through on the first.
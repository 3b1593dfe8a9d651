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

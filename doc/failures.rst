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

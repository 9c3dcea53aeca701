Comparator bench ramp below the trip point
==========================================

At ss, 70 C and 1.08 V the comparator bench printed a delay of 664 ns for a real 33 ns. The ramp
started from a fixed 0.45 V, and the enable edge lifted VRST to about 0.455 V, so the bench took
the enable kick for the crossing.

The bench now holds VINT 50 mV above VRST, through 10 kOhm from a source that follows VRST, until
the ramp starts 800 ns after the enable edge, as in the column. The crossing and the output's fall
are both taken after the ramp starts.

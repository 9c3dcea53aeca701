Comparator zeroing switch leakage
=================================

The held level across the 54 fF storage capacitor of an early sizing drifted by 4.8 mV over the
6.5 us from the end of zeroing to the end of DISCHARGE at ff_hot (comparator bench,
``held_drift_mv``, schematic, uncommitted sizing). The leak is the off zeroing switch between Y
and HOLD.

A longer switch, 0.15/0.5, made it worse, 80 mV in the same run: the kit's lv NMOS threshold falls
from about 0.5 V at 0.13 um to 0.2 V at 10 um, so a longer off device leaks more. The switch is a
minimum 0.15/0.13 device and the capacitor is 96 fF, which leaves 3.6 mV of drift on HOLD at
ff_hot, about 0.4 mV at the input after the first stage's gain, and 0.2 mV or less at tt and
ss_cold.

Two such switches in series halved the drift, but the node between them has no capacitance of
its own and no DC path while both are off. With it in place the fullscale bench at tt stopped
with "timestep too small" at 22.28 us, where the comparator switches at k = 16 (``signoff sim``
at ff26ba1, schematic, controller on the kit's cells). With the single switch the same bench ran
through and read code 32 at k = 16 (circuit of 4910dc5).

Comparator zeroing switch leakage
=================================

The held level across the 54 fF storage capacitor of an early sizing drifted by 4.8 mV over the
6.5 us from the end of zeroing to the end of DISCHARGE at ff_hot (comparator bench, ``held_drift_mv``,
schematic, uncommitted sizing). The leak is the off zeroing switch between Y and HOLD.

A longer switch, 0.15/0.5, made it worse, 80 mV in the same run: the kit's lv NMOS threshold falls
from about 0.5 V at 0.13 um to 0.2 V at 10 um, so a longer off device leaks more. The switch is now
two minimum 0.15/0.13 devices in series, and the capacitor is 96 fF. The drift at ff_hot fell to
1.6 mV on HOLD, about 0.2 mV at the input after the first stage's gain.

VBN step bench found no operating point at ss_cold
==================================================

In the first CI run with the drawn core, the VBN step bench stopped at ss_cold before its first
time step: gmin stepping, source stepping and ngspice's transient fallback all failed. The same
deck had run at ss_cold on the extracted core before the comparator's second stage was narrowed.
The sixteen 6T cells are unwritten at the operating point, so each latch sits near its trip point.

The bench now takes its operating point from ``optran 0 0 0 1n 200n 0``, the source ramp that the
column benches use. The bias then wakes as it does after EN, so the rows switch on at 10 us
instead of 1 us, once VBN has settled. ``signoff sim`` runs on the extracted core then gave
37.8, 39.9 and 43.6 clocks to settle within 0.2 mV at ss_cold, tt and ff_hot, against 36.9, 39.3
and 43.2 from the DC operating point before, and the same 1% overshoot.

Wake bench found no operating point at ss_cold
==============================================

The wake bench held VDDL at 0 V with ``.ic`` for the operating point. At ss_cold (1.08 V, 0 C)
ngspice's gmin stepping and source stepping all failed on that point, and the run stopped before
its first time step. At tt the same deck ran.

Cause: the ``.ic`` holds the node through a large conductance during the operating point, against
the header's pull-down and the leakage of the switched domain, which the solver could not settle
at ss_cold. It was also not needed: with EN low the header is off and its pull-down already holds
VDDL at 0 V.

Fix: the bench has no ``.ic``; the operating point with EN low discharges VDDL through the
pull-down, and the bench prints VDDL at time zero (``vddl_start_mv``) to show it. A 60 ns cut at
ss_cold then found its operating point, with VDDL at 0.4 uV.

With the write drivers enlarged (write-driver-strength.rst), the same operating point failed at
ss_cold again without the ``.ic``: gmin stepping, source stepping and ngspice's transient
fallback all failed. The three benches that run the controller on the kit's cells now take their
operating point from ``optran 0 0 0 50p 1u 0``, a transient ramp of the sources in 50 ps steps
with no gmin or source stepping. Cuts of the wake bench found the operating point with it at tt,
ss_cold and ff_hot and ran on through power-up to 300 ns.

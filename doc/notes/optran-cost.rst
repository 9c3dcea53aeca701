Operating point by transient ramp took most of a short run
==========================================================

The wake bench, cut to 1.4 us of simulation, took 7.7 minutes of one core at ss_cold. Its
operating point came from ``optran 0 0 0 50p 1u 0``, a ramp of the sources over 1 us in 50 ps
steps, which is 20,000 steps over the whole column with the controller on the kit's cells. The
fullscale and standby benches paid the same cost once a run.

The three benches now ramp over 200 ns in 1 ns steps (``optran 0 0 0 1n 200n 0``). The wake
bench then took 53 s at ss_cold with the same figures (VDDL 100.2% at the releasing edge, a
15.1 mV edge droop), and the standby bench 1.6 minutes at ff_hot (178 nA), both ``signoff sim``
runs on the schematic.

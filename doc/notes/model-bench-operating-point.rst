Model bench transient without an operating point at ss_cold
============================================================

The model bench's transient deck first drove the comparators' inputs from voltage-controlled
sources that added an offset or a ramp to VRST. At ss_cold its transient could not find an
operating point: gmin stepping, source stepping and the transient start all failed, with the
trouble reported at IBIAS, and the run ended before its first time step. The same deck ran at
tt and ff_hot, and the deck's own DC sweep before the transient ran at ss_cold.

Each controlled source ties a comparator input to VRST through the whole bias generator, and
with the static comparator enabled and held at its trip point the solver found no start. The
inputs now sit on plain voltage sources in series with VRST, and the static comparator is held
10 mV above its trip point until its sweep. The transient then starts at every corner. At
ss_cold the comparator's static offset (0.235 mV) and its delay from that trip point (34.9 ns)
give 32.5 ns from VRST on the ramp (``signoff sim`` of the model bench at cbc163a), against
33.1 ns in the comparator bench of the CI run at d42f698.

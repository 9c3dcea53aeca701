Steering edge kicked VRST at k = 0
==================================

At k = 0 the codes bench read code 1 where the plan expects 0. A rerun of the tt codes deck of
the CI run at d42f698, saving VRST, showed that VRST fell by 12 mV at the DISCHARGE edge and took about 50 ns to come
back. The comparator compares VINT with VRST, so for that time VINT read 12 mV above VRST, the
comparator turned back to "above", and it crossed again only after the first falling-edge sample.
In a copy of that run's integrator deck (tt, schematic), with the two edges 300 ns apart, INTEG
falling moved VRST by 9.9 mV
at k = 0 and DISCH rising by 0.04 mV. The mirror output is steered onto its park node there, and
the park node's three followers, whose gates are VRST, carry the kick onto VRST, which had only
its wires and a few gates to hold it. The integrator bench missed this because it read VINT
alone.

A 0.5 pF MIM capacitor from VRST to VSS in the integrator holds the kick to 0.8 mV in a copy of
the same deck with both edges together (tt), against 10 mV without it. The integrator bench now drops
INTEG on the DISCHARGE edge at k = 0 and prints VRST's departure there (0.81, 0.66 and 0.95 mV
at tt, ss_cold and ff_hot, ``signoff sim``, schematic). The benches that stand in for the
integrator on VRST carry the same 0.5 pF. The bias now settles within 0.05% 8.07 us after EN at
ss_cold (rout bench, CI run at 16b4e78), against 7.68 us in the CI run at 501545f, inside the
9.6 us of WAKE.

In the CI run at 16b4e78 the codes bench read 0 at k = 0 at ff_hot and still 1 at tt and
ss_cold. The model's transient deck, which has the comparator enabled on VINT and VRST, still
finds VRST 4 mV down about 50 ns after the edge, so part of the dip comes with the comparator's
input pair as VINT falls through VRST, and the capacitor does not reach it. That case stays
listed in ``signoff/pending``. The front end's INL at tt rose from 0.026 (CI run at 501545f) to 0.042 unit in
that run, because VINT now ends INTEGRATE up to 0.57 mV higher at k = 16, while at ss_cold it
fell from 0.111 to 0.067. Both stay far inside the 0.5 unit of the inl row.

Steering edge kicked VRST at k = 0
==================================

At k = 0 the codes bench read code 1 where the plan expects 0. A rerun of the tt conversion,
saving VRST, showed that VRST fell by 12 mV at the DISCHARGE edge and took about 50 ns to come
back. The comparator compares VINT with VRST, so for that time VINT read 12 mV above VRST, the
comparator turned back to "above", and it crossed again only after the first falling-edge sample.
The integrator's three park followers hang on VRST with about 70 fF of gate, and the steering
edges kick their sources, while VRST had only its wires and a few gates to hold it. The
integrator bench missed this because it drives INTEG off and DISCH on 300 ns apart and reads
VINT alone.

A 0.5 pF MIM capacitor from VRST to VSS in the integrator holds the kick to 0.8 mV in the same
slice with both edges together (tt), against 10 mV without it. The benches that stand in for the
integrator on VRST carry the same 0.5 pF. The bias now settles within 0.05% 8.07 us after EN at
ss_cold (7.68 us before), inside the 9.6 us of WAKE.

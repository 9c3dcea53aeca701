Controller in transistors stopped on 'timestep too small'
=========================================================

The fullscale, standby and wake benches, which run the synthesized controller on the kit's cells,
stopped with 'timestep too small' (timestep 2.5e-20 s, 'trouble with node clk' or 'vdd') at a
clock edge, or at the EN edge when the header raises VDDL. Gear and trapezoidal integration, reltol
1e-2 to 1e-4, vntol, abstol, chgtol, trtol up to 1000, gmin, rshunt, cshunt, KLU, itl4 = 100, a
1 Ohm clock driver and 1 pF on the clock each only moved the failure to another edge.

Cause
-----

Small decks in a scratch folder narrowed it down:

- eleven kit sg13g2_dfrbpq_1 toggling on one clock through 1 kOhm failed 0.3 ns into a clock
  edge; two failed as well; the same deck with generic BSIM4 stand-ins for the kit's MOS, used
  only as a diagnostic, ran through;
- the controller alone, powered through the header, failed 0.5 ns into the EN edge;
- no floating-point exception (invalid or divide by zero) was raised in the model or in ngspice
  during a failing run (checked under gdb with the traps enabled after the first evaluation);
- a largest step of 50 ps ran the eleven flip-flops through, at eight times the run time.

The kit's PSP model runs through ngspice's OSDI interface, which evaluates a device at the last
Newton iterate (CKTrhsOld), with no predictor. ngspice's own devices predict their terminal
voltages from the accepted time points when a step is retried. So when a step of about 0.2 ns
across a latch switching fails to converge, which is ordinary, every shorter retry starts from the
failed iterate, fails too, and the step shrinks to the limit. This was read in ngspice's
src/osdi/osdiload.c and src/spicelib/analysis/dctran.c (public source); it is a limit of the
simulator, not of the circuit.

Fix
---

In the benches that run the controller on the kit's cells, the stimulus writer draws every edge
of the clock and of the logic inputs as four straight pieces of 0.25 ns and holds the new level
with four more points over the next nanosecond. EN, which powers the switched domain up or down
over a few ns, gets twenty pieces of 50 ps and twenty more points over the next 5 ns: with four
pieces, a 400 ns cut of the wake bench still failed 0.57 ns into the EN edge, and a linear
capacitor in place of the header's MOS decoupling did not change that. The
waveform is the same straight 1 ns ramp; each point is a breakpoint, after which ngspice takes a
step of a tenth of the next interval, so the flip-flops switch in steps of 25 to 100 ps and the
Newton iteration does not fail there. The eleven flip-flops then ran 10 us with Gear (53 s against
49 s), the controller deck ran 9 us through power-up with Gear and with trapezoidal
integration, and cuts of the wake bench from 200 ns to 1.3 us, whose different stop times give
different step sequences, all ran through power-up and the first clock edges.

This lowers the chance of a failed step; it does not remove it, since ngspice still cannot
recover one. A run that stops this way reports no value, so the row fails and is not passed.

The MOS decoupling of the header (header-decap-timestep.rst) and the clock fed through a
resistor were earlier answers to the same failure; both stay, as they are sound circuit choices.

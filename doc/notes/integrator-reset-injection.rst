Reset switch charge injection
=============================

The reset switch left VINT 0.20 mV below VRST when it opened.

A half-size dummy driven by the complement of RSTI takes back the switch's channel charge. The
step at the reset edge is 0.003 mV (integrator bench, tt).

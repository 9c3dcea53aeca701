VRST spread over process
========================

A diode-connected NMOS for the 0.40 V reset level moved by 45 mV over process, beyond the 40 mV
allowed, and a resistor-based level needed MOhm at these currents.

VRST is now a PMOS V_SG less an NMOS follower's V_GS, so the two thresholds' process shifts
cancel. An uncascoded copy feeding its PMOS mirror followed VDD and raised VRST by 22 mV at
ff_hot, so the copy got a cascode on VBN. VRST is 0.402 V at tt, 0.391 V at ss_cold and
0.412 V at ff_hot.

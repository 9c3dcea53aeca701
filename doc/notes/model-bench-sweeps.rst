Model bench sweeps on the extracted core
========================================

The model bench first took the unit branch's conductance from an .ac analysis at each bitline
point, as the rout bench does. Every .ac starts its operating point from nothing, and on the
extracted core with the mirror, reference and comparator in one deck most of them fell back
from gmin stepping to source stepping. The parameter deck took 246 s at tt (``signoff sim``
of the model bench while it was written, extracted core), which left no room
for the front-end inl deck within the bench's four minutes.

Cause
-----

The off rows' inner nodes between their open switches float, and the mirror input floats at
zero current, so an operating point from nothing is slow to find. A DC sweep starts each point
from the last one and converges at once, but ngspice's echo prints six digits, which resolves
0.1 pA on 200 nA and cannot give a slope of 0.2 nS over 10 mV.

Fix
---

The bench sweeps the bitline in 10 mV steps and writes the sweeps with wrdata at 13 digits. The
slope of the DC current then agrees with .ac to 0.1% from 0.55 to 1.1 V at tt, and the
difference below that is the curvature of the central difference. The mirror is swept over
input current and VINT in one two-source DC sweep. The first point of a sweep still starts from
nothing, and there the off rows' floating nodes settled on another solution than at the rest of
the sweep (2.7 pA against 3.7 pA at the next point), so the sweeps start at 0.2 V and the model
keeps 0.3 V and up. The parameter deck now takes about 1.5 minutes at tt (model bench of the
CI run at 16b4e78, 3.8 minutes with the inl deck).

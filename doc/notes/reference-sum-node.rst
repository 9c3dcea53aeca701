Reference sum node followed VINT
================================

With plain steering switches the reference's sum node, about 157 fF of drains, followed VINT
during the discharge, worth about 1.2 code at k = 16. One 10/1 steering device also put the sum
node at 0.23 V, on the knee of the units.

The sum is now steered by cascodes whose gates swing between VCN and VSS, two 10/1 devices in
parallel, so the sum node stays at 0.24 to 0.27 V in both states.

Park nodes at the edge of the VINT range
========================================

The reference's park node sat at 749 mV at ff_hot and the mirror's at 746 mV at ss_cold, at the
top of the 0.37 to 0.75 V range.

The reference's park diode is narrower (0.9/10) and a third follower holds the mirror's park
node. Both are at 734 mV at their worst corner.

Guard ring of the reset-level clamp
===================================

MLV, the PMOS clamp of cim_bias that sits in a well of its own on reset_level, was first drawn
by the Magic generator with its guard ring. The kit's KLayout deck then reported pSD.i (pSD
enclosure of the PFET gate) on that device alone, with the gate contact at the bottom only.

The layout script now draws MLV without the ring and paints its own n-well around it, with a
well tie strip on reset_level, 1 um clear of the well of the other PMOS devices. DRC is clean.

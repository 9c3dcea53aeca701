Comparator held node while disabled
===================================

The first cut of the zeroed comparator kept the old PMOS pull-up that holds Y high while CMPEN is
low. The held node HOLD, the gate of M2N2, has no DC path except the off zeroing switch to Y, so
with the comparator off it leaked up to VDD. M2N2 was then fully on against the pull-up, and the
comparator bench at tt (``signoff sim``, schematic, before the first commit of the zeroed
comparator) printed 1,649 nA for the window before the enable edge, against the 100 nA of the
comparator_disabled row.

Y is now pulled low while the comparator is disabled, by an NMOS on an inverted CMPEN, and the
zeroing switch is driven by AZ or not CMPEN, so it ties HOLD to Y while the comparator is off.
M2N2 stays off and the output inverter holds OUT high. The same bench read 10.8 nA at tt after the
change. The controller samples the comparator only in DISCHARGE, so the disabled output level does
not reach the code.

The tie also gives HOLD a DC path in decks that hold the comparator off. With HOLD left floating
and the trip step drawn from a stack of seven series devices, the model's DC deck took 248 s at tt
against 92 s before (model bench, ``signoff sim`` at 55355d6, schematic), with 32 failed gmin
stepping attempts where it had 8. One long step device and the tie brought it back to 90 s.

Comparator trip step against the column's crossing error
========================================================

The first trip step after zeroing was 2.3 mV at tt (a 0.32/10 source of 28 nA), chosen as the
comparator's delay of about 33 ns times the discharge slope of 10 mV a clock. With it the
comparator switched 7 to 10 ns after VINT crossed VRST, and the codes bench at tt read exactly 2k,
but its least late margin was 1.183 code and its least early margin 1.683, against at least 1.2
each and within 0.2 of each other (``signoff sim`` of the codes bench at tt, schematic leaves and
extracted core, commit ff26ba1).

Cause
-----

The comparator's own delay was centred, but the column's crossing error was not. VINT crosses
VRST 0.09 to 0.25 code after 2k clocks of DISCHARGE at tt, and 0.28 to 0.41 code at ff_hot, from
the pedestal that the reset release and the steering edges leave and from the small excess of the
mirror's charge over the reference's. A window centred on the comparator alone therefore still
leaned late by about 0.2 code.

Fix
---

The step source is 0.54/10, which sets the trip point 4.8, 4.6 and 5.7 mV above VRST at tt,
ss_cold and ff_hot (comparator bench, commit ab3fc30), and the tail is 3.38 um wide so that the
first stage still draws 1.4 uA in all. The output now falls 14 to 17 ns ahead of VINT's crossing
of VRST, and the codes bench reads 0, 2, 10, 22 and 32 for k = 0, 1, 5, 11 and 16 at tt and at
ff_hot, with late and early margins of 1.401 and 1.543 code at tt (balance 0.142) and 1.327 and
1.599 at ff_hot (``signoff sim`` of the codes bench, commit ab3fc30). The codes bench's
measurement accepts a comparator that switches ahead of the crossing (``--early-switch``), and
the row ``comparator_window`` holds that lead between 5 and 25 ns.

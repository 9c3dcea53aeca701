Single cascode too short of Rout
================================

A single wide cascode over the two-unit source gave 0.34 to 0.7 GOhm at a bitline of 0.35 V at
tt, against 1 GOhm. The lv devices reach a gm/gds of only about 50, so one cascode multiplies
the source's output resistance too little.

The cascode is now a composite pair, 10/1 over 1/1 with one gate, two in parallel for a cell.
The rout bench gives 2.95 GOhm at tt, 4.98 at ss_cold and 1.18 at ff_hot, least at 0.35 V.

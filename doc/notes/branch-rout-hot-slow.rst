Rout short at ss, 70 C and 1.08 V
=================================

A run of the rout bench at ss, 70 C and 1.08 V, inside the specification's ranges, gave
1.033 GOhm at a bitline of 0.35 V, against 1.18 GOhm at ff_hot. At that point the cascode top
(10/1) had 59 mV across it against a saturation voltage of 122 mV, because the 1/1 bottom of the
composite dropped 108 mV and V_DS1 was 182 mV. Above 0.40 V the branch gave 2.9 GOhm or more.

The bottom of every composite cascode is now 2/1 (branch, diode replica and reference units), so
it drops about half as much, and the VCN chain is 6 diodes in place of 9, which gives M1 and the
top their share of the remaining headroom. Runs of the rout bench with `signoff sim` on the
schematic, least Rout over 0.35 to 0.9 V:

============================  ==========  =========
case                          before      after
============================  ==========  =========
ss, 70 C, 1.08 V              1.033       1.224
ff_hot                        1.181       1.284
ff, 70 C, 1.08 V              not run     1.282
tt, 70 C, 1.2 V               not run     1.248
tt                            2.949       2.537
ss_cold                       4.983       3.522
============================  ==========  =========

A longer top (10/2) gave 1.014 GOhm at ss, 70 C, and a shorter chain alone (8 diodes) 1.096, so
neither was kept.

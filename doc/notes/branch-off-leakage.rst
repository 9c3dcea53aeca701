Off-cell leakage above budget
=============================

With M1's gate pulled to VSS, an off cell still leaked 1.8 nA at ff_hot, nine times the 0.2%
of a unit that the budget allows. Turning the cascode off as well left 1.3 nA, because the wide
cascode passes the source's subthreshold current.

Two minimum-size switches, gated by X and Q, now sit in series between the source and the
cascode. An off cell leaks 0.21 nA at ff_hot and a bitline of 0.9 V (rout bench).

Comparator current after the crossing
=====================================

The comparator drew 1.3 uA while enabled before the ramp crossed VRST, but 2.56 to 2.81 uA once
it had crossed, at every corner and at both crossings of the ranges, against 2.5 uA. The first
bench read the current only before the crossing, so the second state went unseen.

Cause
-----

The second stage's input devices M2N1 and M2N2 have their sources at VSS and were 1.5 times the
diode loads of the first stage. Before the crossing the tail flows in MN2, M2N1 is off and the
second stage draws nothing. After it the tail flows in MN1, and M2N1, which shares its V_GS,
passed about as much again into the mirror M2P1 and M2P2.

Fix
---

M2N1 and M2N2 are now 1/1, the size of MN1, so the second stage copies at most the tail current.
The enabled current is 2.12 to 2.31 uA over the corners and crossings, and the delay grew by
up to 1.4 ns, to 30.9 to 34.0 ns. Enable switches in the second stage's sources, shared or one
each, were tried and dropped, because they moved its trip point and made the delay negative at
ss, 70 C and 1.08 V.

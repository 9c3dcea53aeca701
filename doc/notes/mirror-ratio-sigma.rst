Mirror ratio sigma over mismatch
================================

Over 100 samples of the matching bench at tt the mirror's ratio had a sigma of 0.935% of 8
(``signoff sim`` of the matching bench, schematic, commit 9eae130), about 0.30 code at k = 16,
against 0.5%. Each of the nine mirror units was one 3/6 PMOS of 18 um^2, which runs at 0.2 uA
with a gm/I of 16 per volt, so its 0.52 mV of threshold sigma alone gives 0.84% for each unit.

Each unit is now two 3/10 PMOS in series, 60 um^2 of gate, with W/L of 0.15 in place of 0.5.
The units run deeper in strong inversion at a gm/I of 10, so the threshold term falls by both the
area and the gm/I. The matching bench now gives a ratio sigma of 0.311% over 100 samples at tt
(``signoff sim``, schematic, commit 130364f). A mirror-only deck with the kit's mismatch models
gave 0.34% at 1.6 uA over 100 seeds, against 0.90% for the old units in the same deck.

The price is headroom and gate capacitance. V_SG at 0.4 uA and ss_cold rises from 0.52 to
0.64 V, so the bitline at k = 16 sits at 417 mV at ss_cold, against the 350 mV that the branches
need, and 585 and 763 mV at tt and ff_hot. The mirror ratio stays within 0.052, 0.125 and 0.048%
of 8 at tt, ss_cold and ff_hot, worst at 3.2 uA at ss_cold (integrator bench, extracted core,
commit f0189a0).

The gate area on BL is 3.3 times the old, so the wire load estimate of BL in the integrator is
10 fF, and BL takes longer to settle when the rows switch on at the START edge, most at k = 1.
The integrator bench holds its cells on from the start and does not show this. The inl and codes
benches, which switch X at the start of SETTLE, have not been run on the new mirror.

Sizes compared in a sweep of one diode-connected unit (kit models, no mismatch):

.. list-table::
   :header-rows: 1

   * - Unit
     - Gate area
     - gm/I at 0.2 uA, tt
     - V_SG at 0.4 uA, ss_cold
     - Reason
   * - 8/10
     - 80 um^2
     - 18.4 /V
     - 0.49 V
     - about 0.48% a ratio: area alone, in weak inversion
   * - 2/10 twice in series
     - 40 um^2
     - 8.7 /V
     - 0.69 V
     - bitline near 0.39 V at ss_cold
   * - 3/10 twice in series
     - 60 um^2
     - 10.2 /V
     - 0.64 V
     - chosen

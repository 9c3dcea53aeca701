Weight cell flipped by the simulator
====================================

A column deck with the codes bench's settings (reltol 1e-3, a 20 ns largest step) at ff_hot, with
the extracted core, moved one 6T weight cell from 0 to 1 within a single 4.5 ns time step, at the
instant the comparator switched at the end of a conversion. The next conversion selected that row
alone, expected 0 and read 2. The same deck held the cell with a 5 ns largest step (about the same
run time), with reltol 1e-4 (about 40% longer) and with the schematic core. This was found in the
third review of the plan (Design review of the column plan, E11); that deck is not in the project.

Cause
-----

Nothing in the circuit can write a cell there. Its wordline is low, and the cell's only other
connections are the gates of its branch's switches in the core, which draw no current. A cell
that changes state within one step, and only under one step size, is the simulator's. The kit's
MOS model runs through ngspice's OSDI interface, which starts each Newton iteration from the last
iterate without a predictor (doc/notes/controller-timestep.rst). Across a long step in which the
comparator and the controller's outputs switch, the iteration can settle on the latch's other
stable point, and the local truncation error test does not reject it, because both points are
valid solutions.

Read-back
---------

A bench that loses a weight reads a wrong code without saying why, so every bench that holds
written weights reads the 16 cells (the Q nodes of the array) back and prints how many differ
from the pattern written last:

.. list-table::
   :header-rows: 1

   * - Bench
     - Reads
     - Row, at most 0
   * - codes
     - after the standby and wake, and after each of the five conversions
     - codes_weights, every corner
   * - fullscale
     - after the conversion
     - fullscale_weights, tt
   * - standby
     - at the end of standby
     - standby_weights, ff_hot
   * - column (``make column``)
     - after the conversion
     - none; ``scripts/column.py`` fails on a flipped cell
   * - hold, column_mismatch (outside CI)
     - after the wake and after each conversion
     - none; printed as ``weights_flipped``

``benches/measure.py weights`` reads the table that each deck writes (read number, pattern
written last, VDD and the 16 Q levels), fails on a level between 30% and 70% of VDD, and prints
``weights_flipped``, the largest count over the reads. The codes bench writes the complement of
0xB5ED first and then 0xB5ED, and its reads are held to 0xB5ED until it writes 0xFFFF for k = 16.
The wake bench writes no weights and is not read back.

Setting
-------

The benches that convert (codes, fullscale and column) take a 5 ns largest step. The standby
bench keeps 20 ns, because nothing switches there once EN is low and its read-back holds.

The flip could not be made again on a short deck. The hold bench (``benches/hold.sp``, run outside
CI) writes 0xB5ED, wakes the column and converts k = 11 with X = 0xFFFF and then k = 0 with
X = 0x4A12, so every row holding 0 is selected in both conversions, with the codes bench's
settings. It held every cell at ff_hot with the extracted core. The setting is therefore the one
under which the cells held in the deck that lost one, and the table gives its cost on the hold
deck.

The runs below are at ff_hot unless named otherwise, with the extracted core, on one core each of
a machine that ran other simulations beside them, so their times compare with each other and not
with the README's. The two hold decks with changed settings were run by hand with ngspice in a copy
of the first run's folder.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - Cells flipped
     - Time, one core
   * - hold bench, commit 76a03d4
     - reltol 1e-3, 20 ns
     - 0 of 16, at each of 3 reads
     - 16.2 minutes
   * - hold deck of that run, step set to 5 ns
     - reltol 1e-3, 5 ns
     - 0 of 16, at each of 3 reads
     - 18.5 minutes (+14%)
   * - hold deck of that run, reltol set to 1e-4
     - reltol 1e-4, 20 ns
     - 0 of 16, at each of 3 reads
     - 27.1 minutes (+67%)
   * - codes bench, commit 5a79ef6
     - reltol 1e-3, 5 ns
     - 0 of 16, at each of 6 reads
     - 36.7 minutes
   * - fullscale bench at tt, commit 5a79ef6
     - reltol 1e-3, 5 ns
     - 0 of 16 after the conversion
     - 22.4 minutes
   * - standby bench, commit af84992
     - reltol 1e-3, 20 ns
     - 0 of 16 at the end of standby
     - 2.5 minutes

The codes bench at ff_hot with 20 ns (commit 76a03d4) was stopped by signoff's 34-minute limit
after 28.6 minutes of one core, short of its end, so it gives no figure. The column mismatch
bench (5 ns, tt) held all 16 cells in its run without mismatch (commit 76a03d4) and in each of
its ten mismatch samples (commit 63f35fc, doc/records/column_mismatch.rst).

In the codes run with 5 ns the codes for k = 11, 5, 1, 0 and 16 were 23, 11, 2, 1 and 33, the least late
margin 0.718 code and the least early margin 1.969 code. The CI run at 16b4e78 (20 ns) read 0 at
k = 0 at ff_hot, where this run reads 1, which the codes row still holds.

CI cost
-------

On the hold deck the 5 ns step costs 14% more time. Applied to the CI run at 16b4e78, that takes
the codes bench from 63.1 to about 72 minutes of one core over its three corners, its tt run from
24.2 to about 28 minutes, and the fullscale bench from 13.4 to about 15 minutes, about 11
core-minutes in all. The time-outs are 1.4 times the slowest run plus 14%: 44 minutes for the
codes bench (27.2 minutes at tt in the CI run at 544d0e6) and 22 for the fullscale bench (13.4
minutes at 16b4e78). The codes bench's tt run is then over the 25 minutes of one core that a run
should stay under, and CI's sum over the 150 core-minutes where it was at 146.6.

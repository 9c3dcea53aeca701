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

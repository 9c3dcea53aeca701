DNL bench read the column off at most counts
============================================

The first dnl bench took a fresh DC operating point for each count, with the weights set by
``.nodeset``. On the CI run at commit 9e4cb23 (run A in the README) its table read about 0.1 to 1.5 nA for most counts and the right
200 nA steps for a few, so the worst DNL came out at 11761 units at tt (the row failed, as it
should on such a table).

Cause: gmin stepping failed on most of those operating points and source stepping finished them.
Ramping the sources from zero let the bitcells settle at 0 and let VBN settle near 0 V
(0.003 to 0.03 V against 0.285 V), a second DC solution of the column with no current. A DC sweep
from one count to the next, which starts each point from the last, fell into the same solution.

Fix: the bench is a transient. It writes the weights to 1 one row at a time, as the column does,
turns row i on at 3 (i + 1) us and reads the column current 20 ns before the next row turns on.
A first version wrote all sixteen rows at once through 10 kOhm write lines; sixteen cells then
held the write lines off their levels, and in 12 of the 20 mismatch samples of the CI run at commit 181c65a the cells
kept 0 and the column read about 85 pA at every count. The bench now prints the least Q over the
rows before the first row turns on (``q_min_v``), and its wordline and row edges are drawn in
short pieces (controller-timestep.rst), after one sample stopped on 'timestep too small' 0.3 ns
into a wordline edge.

The 20 samples at tt then read every weight at 1.2 V, a unit of 195.6 to 201.3 nA, a worst DNL
of 0.023 to 0.050 unit, and a last step that changes by 61 to 131 ppm over its last microsecond
(``settle_ppm``); 15 s a run, schematic, ``signoff sim`` of the dnl bench.

DNL bench read the column off at most counts
============================================

The first dnl bench took a fresh DC operating point for each count, with the weights set by
``.nodeset``. On the sign-off run its table read about 0.1 to 1.5 nA for most counts and the right
200 nA steps for a few, so the worst DNL came out at 11761 units at tt (the row failed, as it
should on such a table).

Cause: gmin stepping failed on most of those operating points and source stepping finished them.
Ramping the sources from zero let the bitcells settle at 0 and let VBN settle near 0 V
(0.003 to 0.03 V against 0.285 V), a second DC solution of the column with no current. A DC sweep
from one count to the next, which starts each point from the last, fell into the same solution.

Fix: the bench is a transient. It writes every weight to 1 through the wordlines in the first
0.5 us, turns row i on at 3 (i + 1) us and reads the column current 20 ns before the next row
turns on. The last step changes by 112 ppm over its last microsecond (``settle_ppm``), and the
nominal run gives a unit of 198.6 nA and a worst DNL of 0.0002 unit at tt (14.5 s a run,
schematic).

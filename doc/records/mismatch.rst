Mismatch at the typical corner
==============================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

The unit, dnl and matching benches were run with mismatch samples, at tt on the
schematic netlists, with ``signoff sim signoff/noumac.toml BENCH --corner tt --samples N``,
started by ``make mismatch`` on commit f0dd39d with uncommitted changes to tracked files. The samples take signoff's
fixed seeds 1 to N, so the 40 unit samples and 20 dnl samples of CI are among them.

Unit current
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 200
   * - Sigma over mean
     - 1.916%
   * - Standard error of that sigma, sigma / sqrt(2N)
     - 0.096%
   * - Interval of about 95%
     - 1.72% to 2.11%
   * - Unit current, least to greatest
     - 188.51 to 208.55 nA
   * - Sigma of the unit current
     - 3.8 nA
   * - Limit of row unit_sigma (2.5%), held to these samples
     - met on the schematic
   * - Run time, wall clock
     - 0.4 minutes

The unit sigma over 200 samples is 1.92%, within the 2.3% at which the plan enlarges M1.

Differential nonlinearity
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Worst DNL of all samples
     - 0.07286 unit
   * - Worst DNL of a sample, least to greatest
     - 0.01723 to 0.07286 unit
   * - Sigma of the worst DNL over the samples
     - 0.00947 unit
   * - Limit of row dnl (0.5 unit), held to these samples
     - met on the schematic
   * - Run time, wall clock
     - 32.3 minutes

Model draws
-----------

The matching bench holds two cells at a 0.6 V bitline, the reference array, the mirror at
1.6 uA and the comparator, all on one bias generator. The model draws each column's
mismatch from these sigmas, which are written to the model's own file with this record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Unit, cell to cell
     - 1.812%
   * - Unit, common to every cell through the bias
     - 0.849%
   * - Unit in all
     - 2.001%
   * - Reference current against the cells
     - 0.644%
   * - Mirror ratio
     - 0.311%
   * - Mirror ratio, least to greatest
     - 7.9251 to 8.0693
   * - Comparator offset
     - 0.421 mV
   * - Comparator offset, mean
     - 4.824 mV
   * - Comparator offset, least to greatest
     - 3.749 to 5.774 mV
   * - Run time, wall clock
     - 17.4 minutes

The sigmas are in ``model/sigmas.toml``.

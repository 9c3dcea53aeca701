Mismatch at the typical corner
==============================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

The unit, dnl and matching benches were run with mismatch samples, at tt on the
schematic netlists, with ``signoff sim signoff/noumac.toml BENCH --corner tt --samples N``,
started by ``make mismatch`` on commit 0f91bfa. The samples take signoff's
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
     - 1.855%
   * - Standard error of that sigma, sigma / sqrt(2N)
     - 0.093%
   * - Interval of about 95%
     - 1.67% to 2.04%
   * - Unit current, least to greatest
     - 189.31 to 208.73 nA
   * - Sigma of the unit current
     - 3.69 nA
   * - Limit of row unit_sigma (2.5%), held to these samples
     - met on the schematic
   * - Run time, wall clock
     - 0.7 minutes

The unit sigma over 200 samples is 1.86%, within the 2.3% at which the plan enlarges M1.

Differential nonlinearity
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Worst DNL of all samples
     - 0.05936 unit
   * - Worst DNL of a sample, least to greatest
     - 0.01976 to 0.05936 unit
   * - Sigma of the worst DNL over the samples
     - 0.0083 unit
   * - Limit of row dnl (0.5 unit), held to these samples
     - met on the schematic
   * - Run time, wall clock
     - 32.5 minutes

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
     - 0.935%
   * - Mirror ratio, least to greatest
     - 7.8604 to 8.2161
   * - Comparator offset
     - 4.524 mV
   * - Comparator offset, mean
     - 0.770 mV
   * - Comparator offset, least to greatest
     - -8.902 to 10.691 mV
   * - Run time, wall clock
     - 12.9 minutes

The sigmas are in ``model/sigmas.toml``.

Mismatch at the typical corner
==============================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

The unit and dnl benches were run with more mismatch samples than CI runs, at tt on the
schematic netlists, with ``signoff sim signoff/noumac.toml BENCH --corner tt --samples N``,
started by ``make mismatch`` on commit 555677b. The samples take signoff's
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
     - 0.8 minutes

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
     - 0.05642 unit
   * - Worst DNL of a sample, least to greatest
     - 0.01754 to 0.05642 unit
   * - Sigma of the worst DNL over the samples
     - 0.00821 unit
   * - Limit of row dnl (0.5 unit), held to these samples
     - met on the schematic
   * - Run time, wall clock
     - 29.8 minutes

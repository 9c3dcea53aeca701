Whole column with mismatch
==========================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

The whole column, with the extracted core and the controller in d_cosim as in the codes
bench, converts k = 16 and then k = 1 after a write of 0xFFFF and the wake, at tt with
signoff's fixed mismatch seeds. Each conversion's crossing error is the time VINT crosses
VRST after the DISCHARGE edge, in clocks, less 2k, and the delay is the comparator's
switching after that crossing, which holds its offset. The model draws the same figures
from its own parameters at tt and the sigmas of the matching record, through the code path
of its yield. When the record is written again, the first run's section is kept as it stands
and the new run's section follows it.

.. run on commit 63f35fc

Run on commit 63f35fc
---------------------

The column ran at tt with 10 mismatch samples, and the model bench ran once at tt, by ``make column-mismatch``. The model drew 1,000 columns with seed 1 from ``model/sigmas.toml``, the draws of its yield.

The model bench ran for 5.7 minutes and the samples ran for 81.8 minutes of wall clock, the samples on 3 cores.

signoff exited 1 for the samples, although every sample's figures were read (its log is ``samples/column_mismatch.log`` in the run folder). The post script failed in the run for sample 8, and those figures come from the bench's present post script, run again on the tables that the simulation wrote.

Each sample
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Sample
     - Code, k = 16
     - Crossing error, k = 16 (clock)
     - Delay, k = 16 (ns)
     - Code, k = 1
     - Crossing error, k = 1 (clock)
     - Delay, k = 1 (ns)
     - Weights flipped
   * - 1
     - 34
     - +0.447
     - 105.1
     - 3
     - +0.067
     - 103.0
     - 0
   * - 2
     - 32
     - -0.170
     - 58.7
     - 3
     - +0.032
     - 57.0
     - 0
   * - 3
     - 33
     - +0.066
     - 52.6
     - 3
     - +0.001
     - 51.1
     - 0
   * - 4
     - 33
     - +0.290
     - 35.1
     - 2
     - +0.049
     - 35.8
     - 0
   * - 5
     - 34
     - +0.278
     - 159.2
     - 4
     - +0.044
     - 158.4
     - 0
   * - 6
     - 33
     - +0.862
     - 34.8
     - 2
     - +0.133
     - 34.6
     - 0
   * - 7
     - 33
     - +0.154
     - 35.5
     - 2
     - +0.075
     - 35.5
     - 0
   * - 8
     - 32
     - +0.145
     - -21.6
     - 2
     - +0.039
     - -15.2
     - 0
   * - 9
     - 33
     - +0.089
     - 99.6
     - 3
     - +0.044
     - 97.1
     - 0
   * - 10
     - 33
     - +0.587
     - 55.2
     - 3
     - +0.123
     - 53.9
     - 0

Codes outside 2k +- 1: sample 1 reads 34 at k = 16, sample 5 reads 34 at k = 16, sample 5 reads 4 at k = 1.

Against the model
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, mean
     - Transistors, sigma
     - Model, nominal
     - Model, mean
     - Model, sigma
     - Where they part
   * - Crossing error, k = 16 (clock)
     - 0.275
     - 0.294
     - 0.209
     - 0.212
     - 0.387
     - agree
   * - Comparator delay after VINT crosses VRST, k = 16 (ns)
     - 61.420
     - 49.459
     - 30.480
     - 31.908
     - 48.089
     - agree
   * - Switching time less 2k, k = 16 (clock)
     - 0.889
     - 0.575
     - 0.513
     - 0.531
     - 0.616
     - agree
   * - Code, k = 16
     - 33.000
     - 0.667
     - 33.000
     - 32.546
     - 0.678
     - mean 0.454 above the model's, 2.1 standard errors
   * - Crossing error, k = 1 (clock)
     - 0.061
     - 0.041
     - 0.210
     - 0.213
     - 0.039
     - mean 0.153 below the model's, 12.3 standard errors
   * - Comparator delay after VINT crosses VRST, k = 1 (ns)
     - 61.120
     - 47.734
     - 31.355
     - 33.000
     - 43.193
     - mean 28.1 above the model's, 2.1 standard errors
   * - Switching time less 2k, k = 1 (clock)
     - 0.672
     - 0.474
     - 0.524
     - 0.543
     - 0.433
     - agree
   * - Code, k = 1
     - 2.700
     - 0.675
     - 3.000
     - 2.524
     - 0.525
     - agree

The model follows VINT through VRST's step after the DISCHARGE edge, as its codes do. Without that step its nominal crossing errors are +0.209 at k = 16 and +0.076 at k = 1 (Column.crossing_error).

A mean parts from the model's where it lies more than two standard errors (the model's sigma over the square root of 10) away, and a sigma where its ratio to the model's lies outside 0.55 to 1.45, the interval of about 95% for 10 samples.

The transistors part from the model in the code at k = 16, with its mean 0.454 above the model's, 2.1 standard errors; in the crossing error at k = 1, with its mean 0.153 below the model's, 12.3 standard errors; in the comparator delay after VINT crosses VRST at k = 1, with its mean 28.1 above the model's, 2.1 standard errors.

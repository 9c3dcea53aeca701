Column model
============

The column model in ``model/column.py`` predicts VINT at the end of INTEGRATE, the INL of that
voltage and the code for every k from 0 to 16. Its parameters come from small decks that the
model bench runs at the corner it is given, on the extracted core and the schematic mirror,
reference and comparator. You run it like any other bench::

    signoff sim signoff/noumac.toml model --corner tt

The bench writes its decks, their logs and tables into the run folder, and ``model.csv`` there
holds one row for each k with the model's and the front end's VINT and INL and the model's code.

Equations
---------

The model follows one conversion step by step:

- The unit current I_u(V) is the bitline current with row 0 on less 15/16 of the current with
  every row off, and one off cell leaks 1/16 of the latter. The unit's Rout is the inverse of
  the slope of I_u.
- The column current at k is k I_u(V_BL) + (16 - k) I_off(V_BL), where the bitline voltage
  V_BL is the mirror input's voltage at that same current.
- VINT rises at I_out(I_column, VINT) / C(VINT) for 32 clocks, from VRST plus the step that the
  reset release, the steering edges and the comparator's enable leave at k = 0.
- The reference takes VINT down at I_ref(VINT) / C(VINT). VRST steps at the DISCHARGE edge and
  recovers over about 100 ns. The comparator switches its delay after the last time VINT falls
  through VRST plus that step plus its static offset, and the code is the number of falling
  clock edges before that switch, floored at 0 and held at 63, exactly as the controller counts.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Taken from
   * - Unit current and off-cell leakage against the bitline
     - ``benches/model_dc.sp``
     - DC sweeps of the core's bitline from 0.2 V to VDD in 10 mV steps
   * - Bitline voltage and mirror output against the mirror's input current
     - ``benches/model_dc.sp``
     - DC sweep of a bench current from 0 to 4 uA at seven VINT levels, and a log sweep down to 1 fA
   * - VINT capacitance
     - ``benches/model_dc.sp``
     - .ac at 1 MHz at three VINT levels, with the mirror, reference, comparator and wires on VINT
   * - Reference current against VINT
     - ``benches/model_dc.sp``
     - DC sweep of VINT with DISCH high
   * - Pedestal at k = 0
     - ``benches/model_tran.sp``
     - VINT less VRST at the end of 32 clocks with every row off, through kit inverters
   * - Comparator offset and delay
     - ``benches/model_tran.sp``
     - DC trip point, and the time from that trip point to the output's fall on a 10 mV-per-clock ramp
   * - VRST's step after the DISCHARGE edge
     - ``benches/model_tran.sp``
     - VRST every 5 ns for 300 ns after the reference is steered onto VINT at k = 0

The comparator's delay is counted from its own trip point, so the offset and the delay add up
to the comparator bench's figure, which is counted from VRST.

Mismatch
--------

For the yield the model draws 1,000 columns with seed 1. Each draws a part of the unit common to
every cell, which moves the reference too because both copy the one diode reference, a part for
each cell, the mirror ratio, the reference's own part and the comparator's offset. The sigmas are
in ``model/sigmas.toml``, which ``make mismatch`` writes from the matching bench's 100 samples
(doc/records/mismatch.rst). Rows 0 to k - 1 are the active cells, as in the inl bench.

Results
-------

The figures below come from ``signoff sim signoff/noumac.toml model --corner CORNER`` on commit
cbc163a, with the parameters and the front end on the extracted core. INL and compression are
in units, and the codes are the model's at k = 0, 1, 5, 11 and 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - INL, model
     - 0.00046
     - 0.00307
     - 0.00566
   * - INL, front end on transistors
     - 0.02637
     - 0.11074
     - 0.02428
   * - Largest INL difference (row model_inl, at most 0.25 at tt)
     - 0.02596
     - 0.11029
     - 0.02847
   * - INL from Rout and leakage alone (row model_compression, at most 0.01 at tt)
     - 0.000258
     - 0.000357
     - 0.001103
   * - Least unit Rout, 0.35 to 0.9 V, from the model's sweep
     - 2.67 GOhm
     - 3.56 GOhm
     - 1.33 GOhm
   * - Mirror ratio at 1.6 uA
     - 7.9999
     - 8.0002
     - 8.0024
   * - Reference current
     - 395.45 nA
     - 395.49 nA
     - 395.04 nA
   * - Comparator offset, static
     - 0.661 mV
     - 0.235 mV
     - 1.077 mV
   * - Comparator delay from its trip point
     - 37.4 ns
     - 34.9 ns
     - 42.5 ns
   * - Deepest VRST step after the DISCHARGE edge
     - -11.3 mV
     - -13.0 mV
     - -10.5 mV
   * - Codes
     - 1, 2, 10, 22, 33
     - 1, 3, 11, 23, 33
     - 1, 2, 10, 23, 33
   * - Yield of 1,000 drawn columns (row model_yield, stretch, at least 99%)
     - 93.2%
     - 89.8%
     - 92.0%

The yield misses its stretch row at every corner. With each sigma drawn alone at tt, the
comparator's offset (4.5 mV) leaves 97.1% and the mirror ratio (0.93%) 99.8%, while the unit
and the reference alone leave every column within 1 of 2k. Without the offset the yield is
99.4% (98.6% at ff_hot). These shares were computed with the model's own functions on the
tables of the same runs.

Agreement with the transistors
------------------------------

The model leaves out what happens between the rows' switching at START and the reset's
release, and it takes the pedestal once, at k = 0. A copy of the inl deck that also read VRST and
VINT around each reset release was run at tt and at ss_cold on the extracted core. At tt, VRST
has not quite settled from the X edges by the end of SETTLE at the largest k, so VINT starts
INTEGRATE 0.9 mV higher at k = 16 than at k = 12. That tilts the endpoint line and gives the
front end its INL of 0.026 unit, which the model does not show. At ss_cold, VINT starts
INTEGRATE 1.5 mV higher at k = 1 than at k = 2, which is most of the front end's 0.11 unit INL
there. Every model run also includes the comparator's enable in its pedestal (about 0.75 mV
on VINT), which the inl bench leaves disabled, so the model's VINT lies about that much above the
front end's at every k.

The codes bench (the whole column on transistors, in the CI run that the README records) read
1, 2, 11, 23 and 33 at tt and 1, 2, 10, 23 and 32 at ss_cold. With the falling-edge capture the
code steps to 2k + 1 once the crossing error passes 0.5 - d/T, about 0.19 code at tt. The codes
bench's crossing errors at k = 5 and 11 (0.27 and 0.33 at tt) lie past that step and the
model's (0.13 and 0.18) just short of it, so the two differ by one code there. At ss_cold the
step lies near 0.17 code, and the model's crossing errors lie 0.04 to 0.28 code above the
transistors', which moves k = 1, 5 and 16 across it the other way.

At k = 0 the transistors give 1 at every corner, although VINT ends within a millivolt of VRST.
The steering edges at DISCHARGE pull the integrator's parked node down by 15 mV within 2 ns
(tt), and the gates of its parking followers, which sit on VRST, carry that step to VRST while
the reset is open. VRST falls by 11 mV within 20 ns and recovers over about 100 ns. The
comparator compares VINT with VRST, so it reads "above" again until about 60 ns after the edge,
past the first falling edge, and the count takes one more step. The model follows VRST's step
and gives 1 at k = 0 as well. In its transient deck the comparator's output is high 50 ns after
the edge at every corner, although it read crossed before the edge at ff_hot.
